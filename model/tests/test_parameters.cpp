// Parameter file checks

#include <fstream>
#include <sstream>

#include "check.hpp"
#include "hualock/model.hpp"

using namespace hualock;

namespace {

std::string read(const std::string& path) {
  std::ifstream file(path);
  std::stringstream text;
  text << file.rdbuf();
  return text.str();
}

// Replace the first line that starts with key
std::string replace_line(const std::string& text, const std::string& key, const std::string& line) {
  std::istringstream in(text);
  std::ostringstream out;
  std::string raw;
  bool done = false;
  while (std::getline(in, raw)) {
    if (!done && raw.rfind(key + " ", 0) == 0) {
      if (!line.empty()) out << line << "\n";
      done = true;
    } else {
      out << raw << "\n";
    }
  }
  return out.str();
}

int line_of(const std::string& text, const std::string& key) {
  std::istringstream in(text);
  std::string raw;
  for (int number = 1; std::getline(in, raw); ++number)
    if (raw.rfind(key + " ", 0) == 0) return number;
  return -1;
}

void expect_error(const std::string& text, const std::string& what, const std::string& fragment) {
  std::string message;
  try {
    parse_parameters(text, "case.params");
  } catch (const ParameterError& error) {
    message = error.what();
  }
  check::that(!message.empty() && message.find(fragment) != std::string::npos,
              what + " fails naming `" + fragment + "` (" + (message.empty() ? "no error" : message) + ")");
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    check::say("usage: test_parameters PARAMETERS");
    return 2;
  }
  std::string text = read(argv[1]);

  check::say("typical parameter file loads with its values");
  Parameters parameters = load_parameters(argv[1]);
  check::near(parameters.fref_hz, 62.5e6, 0, "fref_hz");
  check::near(parameters.filter_r_ohm[3], 8.061e3, 0, "last filter_r_ohm");
  check::near(parameters.osc_band_hz[7][7], 840.7e6, 0, "band 7 at 0.9 V");
  check::that(parameters.pump_vout_v.size() == 13, "13 pump grid points");

  check::say("every malformed parameter file fails with its file, line and key");
  int c1 = line_of(text, "filter_c1_f");
  expect_error(replace_line(text, "filter_c1_f", "filter_c1_f = 38p"), "a value with a unit suffix",
               "case.params:" + std::to_string(c1) + ": filter_c1_f");
  expect_error(replace_line(text, "filter_c1_f", "filter_c1_f = nan"), "a value that is not finite",
               "case.params:" + std::to_string(c1) + ": filter_c1_f");
  expect_error(replace_line(text, "filter_c1_f", "filter_c1_f ="), "a key with no value",
               "case.params:" + std::to_string(c1) + ": filter_c1_f");
  expect_error(replace_line(text, "pfd_window_s", "pfd_window_s = 1e-9"), "a wrong count of values",
               "pfd_window_s: expected 2 values, got 1");
  expect_error(replace_line(text, "osc_input_f", ""), "a missing key", "case.params:end: osc_input_f: missing");
  expect_error(text + "pump_gain = 1\n", "an unknown key", "pump_gain: unknown key");
  expect_error(text + "vdd_v = 1.2\n", "a repeated key", "vdd_v: repeated");
  expect_error(replace_line(text, "vdd_v", "vdd_v 1.2"), "a line without =", "expected `key = value`");
  expect_error(replace_line(text, "osc_vtune_v", "osc_vtune_v = 0.1 0.3 0.5 0.4 0.6 0.7 0.8 0.9 1.1"), "a grid that does not increase",
               "osc_vtune_v: grid must increase");
  expect_error("", "an empty file", "missing");

  check::say("charge-per-cycle tables of any equal length of 5 or more");
  {
    std::string fine = replace_line(text, "pump_charge_offset_s",
                                    "pump_charge_offset_s = -100e-12 -80e-12 -60e-12 -40e-12 -20e-12 0 20e-12 40e-12 60e-12 80e-12 100e-12");
    fine = replace_line(fine, "pump_charge_low_c", "pump_charge_low_c = -5e-15 -4e-15 -3e-15 -2e-15 -1e-15 0 1e-15 2e-15 3e-15 4e-15 5e-15");
    fine = replace_line(fine, "pump_charge_high_c", "pump_charge_high_c = -10e-15 -8e-15 -6e-15 -4e-15 -2e-15 0 2e-15 4e-15 6e-15 8e-15 10e-15");
    Parameters eleven = parse_parameters(fine, "case.params");
    check::that(eleven.pump_charge_offset_s.size() == 11 && eleven.pump_charge_low_c.size() == 11 &&
                    eleven.pump_charge_high_c.size() == 11,
                "an 11-point table loads");
    check::near(eleven.pump_charge_high_c[10], 10e-15, 0, "its last step 3 charge");

    std::string five = replace_line(text, "pump_charge_offset_s", "pump_charge_offset_s = -90e-12 -45e-12 0 45e-12 90e-12");
    five = replace_line(five, "pump_charge_low_c", "pump_charge_low_c = -2e-15 -1e-15 0 1e-15 2e-15");
    five = replace_line(five, "pump_charge_high_c", "pump_charge_high_c = -8e-15 -4e-15 0 4e-15 8e-15");
    check::that(parse_parameters(five, "case.params").pump_charge_offset_s.size() == 5, "a 5-point table loads");

    std::string four = replace_line(five, "pump_charge_offset_s", "pump_charge_offset_s = -90e-12 -45e-12 0 45e-12");
    expect_error(four, "a table of four offsets", "pump_charge_offset_s: expected 5 or more values, got 4");
    expect_error(replace_line(fine, "pump_charge_high_c", "pump_charge_high_c = -8e-15 -6e-15 -4e-15 -2e-15 0 2e-15 4e-15 6e-15 8e-15 10e-15"),
                 "one step 3 charge fewer", "case.params:" + std::to_string(line_of(fine, "pump_charge_high_c")) +
                                                ": pump_charge_high_c: 10 values against 11 in pump_charge_offset_s");
    expect_error(replace_line(text, "pump_charge_low_c", "pump_charge_low_c = -3e-15 -2e-15 -1e-15 0 1e-15 2e-15 3e-15 4e-15 5e-15 6e-15"),
                 "one step 0 charge more", "pump_charge_low_c: 10 values against 9 in pump_charge_offset_s");
    expect_error(replace_line(five, "pump_charge_offset_s", "pump_charge_offset_s = -90e-12 0 -45e-12 45e-12 90e-12"),
                 "offsets out of order", "pump_charge_offset_s: grid must increase");
    expect_error(replace_line(five, "pump_charge_offset_s", "pump_charge_offset_s = -90e-12 -45e-12 0 0 90e-12"),
                 "an offset repeated", "pump_charge_offset_s: grid must increase");
  }

  check::say("a file of fewer band curves serves runs in its bands, and refuses the others");
  {
    std::string one = text;
    for (int band = 0; band < 8; ++band)
      if (band != 6) one = replace_line(one, "osc_band" + std::to_string(band) + "_hz", "");
    Parameters six = parse_parameters(one, "case.params");
    check::that(six.osc_band_hz[6].size() == 9 && six.osc_band_hz[5].empty() && six.osc_band_hz[7].empty(),
                "band 6 alone loads, and bands 5 and 7 stay empty");
    check::near(oscillator_frequency(six, 6, 0.45), oscillator_frequency(parameters, 6, 0.45), 0,
                "band 6 at 0.45 V as from the whole file");
    auto refused = [&](const char* what, auto run) {
      std::string message;
      try {
        run();
      } catch (const ParameterError& error) {
        message = error.what();
      }
      check::that(message.find("case.params: band 5 was not measured") != std::string::npos,
                  std::string(what) + " at band 5 fails naming the file and band (" +
                      (message.empty() ? "no error" : message) + ")");
    };
    refused("the frequency", [&] { oscillator_frequency(six, 5, 0.5); });
    refused("the gain", [&] { oscillator_gain(six, 5, 0.5); });
    refused("the lock voltage", [&] { lock_voltage(six, 5, 500e6); });

    std::string none = one;
    none = replace_line(none, "osc_band6_hz", "");
    expect_error(none, "a file with no band curve", "case.params:end: osc_band0_hz: missing, with every other band curve");
    expect_error(replace_line(one, "osc_band6_hz", "osc_band6_hz = 5e8 6e8 7e8"), "a band curve of three points",
                 "osc_band6_hz: expected 9 values, got 3");
    expect_error(replace_line(one, "osc_band6_hz", "osc_band6_hz = 4e8 5e8 5e8 5e8 5e8 0 5e8 5e8 5e8"),
                 "a band curve with a zero", "osc_band6_hz: every value must be positive");
  }

  check::say("a missing parameter file fails");
  std::string message;
  try {
    load_parameters("no/such/file.params");
  } catch (const ParameterError& error) {
    message = error.what();
  }
  check::that(message.find("no/such/file.params") != std::string::npos, "message names the file (" + message + ")");

  return check::finish("test_parameters");
}
