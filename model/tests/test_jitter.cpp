// Noise file, loop shaping and jitter integral

#include <cmath>
#include <complex>
#include <functional>
#include <sstream>
#include <vector>

#include "check.hpp"
#include "hualock/model.hpp"

using namespace hualock;

namespace {

const double f1 = jitter_low_hz, f2 = jitter_high_hz;

// Ten points a decade from 1 kHz to 100 MHz, as the noise benches write them
std::vector<double> noise_grid(double low = 1e3, double high = 1e8) {
  std::vector<double> grid;
  int points = static_cast<int>(std::round(10 * std::log10(high / low))) + 1;
  for (int k = 0; k < points; ++k) grid.push_back(low * std::pow(10.0, k / 10.0));
  return grid;
}

std::vector<double> tabulate(const std::vector<double>& grid, const std::function<double(double)>& density) {
  std::vector<double> values;
  for (double f : grid) values.push_back(density(f));
  return values;
}

std::string line(const std::string& key, const std::vector<double>& values) {
  std::ostringstream text;
  text.precision(10);
  text << key << " =";
  for (double value : values) text << " " << value;
  return text.str() + "\n";
}

NoiseSources sources(const std::vector<std::pair<NoiseKind, std::function<double(double)>>>& list) {
  NoiseSources noise;
  noise.file = "case.noise";
  noise.frequency_hz = noise_grid();
  int index = 0;
  for (const auto& [kind, density] : list)
    noise.sources.push_back({kind, "source" + std::to_string(index++), tabulate(noise.frequency_hz, density)});
  return noise;
}

void expect_parse_error(const std::string& text, const std::string& what, const std::string& fragment) {
  std::string message;
  try {
    parse_noise(text, "case.noise");
  } catch (const ParameterError& error) {
    message = error.what();
  }
  check::that(!message.empty() && message.find(fragment) != std::string::npos,
              what + " fails naming `" + fragment + "` (" + (message.empty() ? "no error" : message) + ")");
}

template <typename Call>
void expect_model_error(Call call, const std::string& what) {
  std::string message;
  try {
    call();
  } catch (const ModelError& error) {
    message = error.what();
  }
  check::that(!message.empty(), what + " throws (" + (message.empty() ? "no error" : message) + ")");
}

// Filter transimpedance to vtune written out from the schematic: C2 on vctrl, R and C1 to ground,
// R3 to vtune with C3 and the ring's input
std::complex<double> hand_impedance(const Parameters& p, double frequency) {
  std::complex<double> s(0, 2 * M_PI * frequency);
  double c3 = p.filter_c3_f + p.osc_input_f;
  std::complex<double> zero_branch = p.filter_r_ohm[0] + 1.0 / (s * p.filter_c1_f);
  std::complex<double> pole_branch = p.filter_r3_ohm + 1.0 / (s * c3);
  std::complex<double> vctrl = 1.0 / (s * p.filter_c2_f + 1.0 / zero_branch + 1.0 / pole_branch);
  return vctrl * (1.0 / (s * c3)) / pole_branch;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    check::say("usage: test_jitter PARAMETERS");
    return 2;
  }
  Parameters parameters = load_parameters(argv[1]);
  const int ratio = 9, band = 6, code = 16;
  const double carrier = ratio * parameters.fref_hz;
  std::vector<double> grid = noise_grid();

  // Integral of known spectra
  check::say("jitter of a flat and of a 1/f^2 phase-noise spectrum");
  const double flat = 1e-12, falling = 100;
  check::near(integrated_jitter(grid, tabulate(grid, [&](double) { return flat; }), f1, f2, carrier),
              std::sqrt(flat * (f2 - f1)) / (2 * M_PI * carrier), 0.01, "flat spectrum");
  check::near(integrated_jitter(grid, tabulate(grid, [&](double f) { return falling / (f * f); }), f1, f2, carrier),
              std::sqrt(falling * (1 / f1 - 1 / f2)) / (2 * M_PI * carrier), 0.01, "1/f^2 spectrum");
  check::near(noise_density(grid, tabulate(grid, [&](double f) { return falling / (f * f); }), 1.5e6),
              falling / (1.5e6 * 1.5e6), 1e-9, "log-log interpolation between grid points");

  check::say("a band outside the noise grid is an error");
  std::vector<double> narrow = noise_grid(1e5, 1e8), short_grid = noise_grid(1e3, 1e7);
  expect_model_error([&] { integrated_jitter(narrow, tabulate(narrow, [](double) { return 1e-12; }), f1, f2, carrier); },
                     "a grid starting at 100 kHz");
  expect_model_error([&] { integrated_jitter(short_grid, tabulate(short_grid, [](double) { return 1e-12; }), f1, f2, carrier); },
                     "a grid ending at 10 MHz");

  // Shaping by the typical loop
  LinearLoop loop = linear_loop(parameters, ratio, band, code, 0);
  check::say("typical loop at N = 9, band 6, code 16: " + std::to_string(loop.response.bandwidth_hz / 1e6) +
             " MHz on the pump's small-signal gain");

  check::say("an input source far below the bandwidth comes out as N^2 times itself");
  check::near(shaped_noise(parameters, loop, NoiseKind::input, 1, f1), ratio * ratio, 0.01, "input at 10 kHz");
  const double steep = 1e4;
  JitterEstimate input = jitter_estimate(sources({{NoiseKind::input, [&](double f) { return steep / std::pow(f, 4); }}}),
                                         parameters, ratio, band, code, 0);
  check::near(input.jitter_s, integrated_jitter(grid, tabulate(grid, [&](double f) { return steep / std::pow(f, 4); }),
                                                f1, f2, parameters.fref_hz),
              0.01, "1/f^4 input source keeps its reference-edge jitter");

  check::say("vtune and pump sources against a hand calculation at 1 MHz");
  {
    const double f = 1e6, density = 1e-15, current = 1e-24;
    double kvco = 450e6;                  // band 6 runs straight from 484 to 754 MHz over 0.3 to 0.9 V
    double pump = loop.pump_small_signal_a;
    std::complex<double> z = hand_impedance(parameters, f);
    std::complex<double> gain = pump * kvco * z / std::complex<double>(0, 2 * M_PI * f * ratio);
    double suppression = 1 / std::norm(1.0 + gain);
    check::near(shaped_noise(parameters, loop, NoiseKind::vtune, density, f),
                density * std::pow(kvco / f, 2) * suppression, 1e-9, "vtune at 1 MHz");
    check::near(shaped_noise(parameters, loop, NoiseKind::pump, current, f),
                current * std::pow(kvco * std::abs(z) / f, 2) * suppression, 1e-9, "pump at 1 MHz");
    check::near(shaped_noise(parameters, loop, NoiseKind::oscillator, density, f), density * suppression, 1e-9,
                "oscillator at 1 MHz");
  }

  // A loop ten times slower: pump / 100 and both resistors x 10 scale every corner of G by 1/10
  check::say("an oscillator source far above the bandwidth comes out as itself");
  Parameters slow = parameters;
  for (double& bit : slow.pump_bit_a) bit /= 100;
  for (auto* table : {&slow.pump_charge_low_c, &slow.pump_charge_high_c})
    for (double& charge : *table) charge /= 100;
  for (double& resistor : slow.filter_r_ohm) resistor *= 10;
  slow.filter_r3_ohm *= 10;
  LinearLoop slow_loop = linear_loop(slow, ratio, band, code, 0);
  check::near(slow_loop.response.bandwidth_hz, loop.response.bandwidth_hz / 10, 1e-6, "slow loop bandwidth");
  check::near(shaped_noise(slow, slow_loop, NoiseKind::oscillator, 1, f2), 1, 0.01, "oscillator at 31.25 MHz");
  const double rising = 1e-28;
  JitterEstimate oscillator = jitter_estimate(
      sources({{NoiseKind::oscillator, [&](double f) { return rising * f * f; }}}), slow, ratio, band, code, 0);
  check::near(oscillator.jitter_s, std::sqrt(rising * (f2 * f2 * f2 - f1 * f1 * f1) / 3) / (2 * M_PI * carrier), 0.01,
              "f^2 oscillator source keeps its jitter");

  // Sum and shares
  check::say("total and shares of several sources, in both orders");
  auto ring = [](double f) { return 126 / (f * f) + 3.8e7 / (f * f * f); };
  auto bias = [](double f) { return 9e-16 + 1.6e-9 / f; };
  JitterEstimate forward = jitter_estimate(sources({{NoiseKind::oscillator, ring}, {NoiseKind::vtune, bias}}),
                                           parameters, ratio, band, code, 0);
  JitterEstimate backward = jitter_estimate(sources({{NoiseKind::vtune, bias}, {NoiseKind::oscillator, ring}}),
                                            parameters, ratio, band, code, 0);
  double a = forward.sources[0].jitter_s, b = forward.sources[1].jitter_s;
  check::that(a != b, "the two sources give unequal jitter");
  check::near(forward.jitter_s, std::sqrt(a * a + b * b), 1e-9, "total is the root sum of squares");
  check::near(forward.sources[0].share + forward.sources[1].share, 1, 1e-12, "shares add up to one");
  check::near(forward.sources[0].share, a * a / (a * a + b * b), 1e-9, "share of the ring");
  check::near(backward.sources[1].jitter_s, a, 1e-12, "ring jitter in the other order");
  check::near(backward.sources[0].jitter_s, b, 1e-12, "bias jitter in the other order");
  check::near(backward.jitter_s, forward.jitter_s, 1e-12, "total in the other order");
  check::that(forward.total.size() == forward.frequency_hz.size() && forward.frequency_hz.front() == f1 &&
                  forward.frequency_hz.back() == f2,
              "shaped spectra cover the band on the integration grid");

  check::say("a noise grid short of the band or silent sources give no jitter");
  NoiseSources short_noise = sources({{NoiseKind::oscillator, ring}});
  short_noise.frequency_hz = narrow;
  short_noise.sources[0].density = tabulate(narrow, ring);
  expect_model_error([&] { jitter_estimate(short_noise, parameters, ratio, band, code, 0); }, "a grid starting at 100 kHz");
  expect_model_error([&] { jitter_estimate(sources({{NoiseKind::vtune, [](double) { return 0.0; }}}), parameters, ratio,
                                           band, code, 0); },
                     "a source of zero density");

  // Noise file
  check::say("a well-formed noise file reads back");
  std::string text = "# test\n" + line("frequency_hz", grid) + line("oscillator.ring_devices", tabulate(grid, ring)) +
                     line("vtune.bias_chain", tabulate(grid, bias));
  NoiseSources read = parse_noise(text, "case.noise");
  check::that(read.sources.size() == 2 && read.sources[1].kind == NoiseKind::vtune && read.sources[1].name == "bias_chain",
              "two sources, the second vtune.bias_chain");
  check::near(read.sources[0].density[10], ring(grid[10]), 1e-9, "ring density at 10 kHz");

  check::say("every malformed noise file fails with its file and line");
  std::string frequencies = line("frequency_hz", grid);
  std::string densities = line("vtune.bias_chain", tabulate(grid, bias));
  std::string garbled = densities;
  garbled.replace(garbled.find(' ', garbled.find('=') + 2), 1, "x ");
  expect_parse_error(frequencies + garbled, "a garbled value", "case.noise:2: not a key = numbers line");
  expect_parse_error(frequencies + "ring.devices" + densities.substr(densities.find(' ')), "an unknown kind",
                     "case.noise:2: ring is no kind of noise source");
  expect_parse_error(densities, "a missing frequency line", "case.noise:1: vtune.bias_chain is no kind.name after frequency_hz");
  expect_parse_error(frequencies + densities + densities, "a source given twice", "case.noise:3: vtune.bias_chain is given twice");
  expect_parse_error(frequencies + line("vtune.bias_chain", {1e-15, 1e-15}), "a wrong count", "has 2 densities for 51 frequencies");
  expect_parse_error(frequencies + line("pump.pump", tabulate(grid, [](double) { return -1e-24; })), "a negative density",
                     "case.noise:2: pump.pump has a density that is negative");
  expect_parse_error(frequencies + line("input.Reference", tabulate(grid, bias)), "a bad source name",
                     "Reference is no source name");
  expect_parse_error(line("frequency_hz", {1e3, 1e4, 1e4}), "frequencies that do not rise", "positive and rising");
  expect_parse_error(frequencies + frequencies, "frequencies given twice", "frequency_hz is given twice");
  expect_parse_error(frequencies, "no sources", "no frequencies or no sources");
  expect_parse_error("", "an empty file", "no frequencies or no sources");

  check::say("a missing noise file fails");
  std::string message;
  try {
    load_noise("no/such/file.noise");
  } catch (const ParameterError& error) {
    message = error.what();
  }
  check::that(message.find("no/such/file.noise") != std::string::npos, "message names the file (" + message + ")");

  return check::finish("test_jitter");
}
