// Block parameter file

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

#include "hualock/model.hpp"

namespace hualock {

namespace {

// A count of 0 takes a list of charge_points or more
struct Field {
  const char* name;
  std::size_t count;
  double* scalar;
  std::vector<double>* values;
};

constexpr std::size_t charge_points = 5;

// The tuning grid runs over the pump's whole output range: 0.1, 0.3 to 0.9 in tenths, and 1.1 V
constexpr std::size_t osc_points = 9;

std::vector<Field> fields(Parameters& p) {
  std::vector<Field> list = {
      {"fref_hz", 1, &p.fref_hz, nullptr},
      {"vdd_v", 1, &p.vdd_v, nullptr},
      {"pump_vout_v", 13, nullptr, &p.pump_vout_v},
      {"pump_up_a", 13, nullptr, &p.pump_up_a},
      {"pump_down_a", 13, nullptr, &p.pump_down_a},
      {"pump_bit_a", 5, nullptr, &p.pump_bit_a},
      {"pump_step_gain", 4, nullptr, &p.pump_step_gain},
      {"pump_leak_a", 1, &p.pump_leak_a, nullptr},
      {"pump_charge_v", 1, &p.pump_charge_v, nullptr},
      {"pump_charge_offset_s", 0, nullptr, &p.pump_charge_offset_s},
      {"pump_charge_low_c", 0, nullptr, &p.pump_charge_low_c},
      {"pump_charge_high_c", 0, nullptr, &p.pump_charge_high_c},
      {"filter_r_ohm", 4, nullptr, &p.filter_r_ohm},
      {"filter_c1_f", 1, &p.filter_c1_f, nullptr},
      {"filter_c2_f", 1, &p.filter_c2_f, nullptr},
      {"filter_r3_ohm", 1, &p.filter_r3_ohm, nullptr},
      {"filter_c3_f", 1, &p.filter_c3_f, nullptr},
      {"filter_vp_v", 1, &p.filter_vp_v, nullptr},
      {"filter_rp_ohm", 1, &p.filter_rp_ohm, nullptr},
      {"pfd_reset_s", 1, &p.pfd_reset_s, nullptr},
      {"pfd_skew_s", 1, &p.pfd_skew_s, nullptr},
      {"pfd_window_s", 2, nullptr, &p.pfd_window_s},
      {"pfd_miss_s", 1, &p.pfd_miss_s, nullptr},
      {"osc_vtune_v", osc_points, nullptr, &p.osc_vtune_v},
      {"osc_input_f", 1, &p.osc_input_f, nullptr},
      {"div_delay_s", 1, &p.div_delay_s, nullptr},
      {"bias_start_s", 1, &p.bias_start_s, nullptr},
      {"ring_start_s", 1, &p.ring_start_s, nullptr},
  };
  static const char* band_names[8] = {"osc_band0_hz", "osc_band1_hz", "osc_band2_hz", "osc_band3_hz",
                                      "osc_band4_hz", "osc_band5_hz", "osc_band6_hz", "osc_band7_hz"};
  for (int band = 0; band < 8; ++band) list.push_back({band_names[band], osc_points, nullptr, &p.osc_band_hz[band]});
  return list;
}

std::string trim(const std::string& text) {
  const char* blank = " \t\r\n";
  std::size_t first = text.find_first_not_of(blank);
  if (first == std::string::npos) return "";
  return text.substr(first, text.find_last_not_of(blank) - first + 1);
}

bool valid_key(const std::string& key) {
  if (key.empty()) return false;
  for (char c : key)
    if (!((c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_')) return false;
  return true;
}

[[noreturn]] void fail(const std::string& file, const std::string& line, const std::string& key,
                       const std::string& message) {
  throw ParameterError(file + ":" + line + ": " + (key.empty() ? "" : key + ": ") + message);
}

}  // namespace

Parameters parse_parameters(const std::string& text, const std::string& name) {
  Parameters p;
  p.file = name;
  std::vector<Field> list = fields(p);
  std::map<std::string, std::size_t> index;
  for (std::size_t k = 0; k < list.size(); ++k) index[list[k].name] = k;
  std::map<std::string, int> seen;

  // Read each line
  std::istringstream stream(text);
  std::string raw;
  int number = 0;
  while (std::getline(stream, raw)) {
    ++number;
    std::string where = std::to_string(number);
    std::string line = trim(raw.substr(0, raw.find('#')));
    if (line.empty()) continue;

    std::size_t equals = line.find('=');
    if (equals == std::string::npos) fail(name, where, "", "expected `key = value`, got `" + line + "`");
    std::string key = trim(line.substr(0, equals));
    if (!valid_key(key)) fail(name, where, "", "bad key `" + key + "`");
    auto found = index.find(key);
    if (found == index.end()) fail(name, where, key, "unknown key");
    if (seen.count(key)) fail(name, where, key, "repeated (first on line " + std::to_string(seen[key]) + ")");
    seen[key] = number;

    // Convert the values
    std::istringstream words(line.substr(equals + 1));
    std::vector<double> values;
    std::string word;
    while (words >> word) {
      char* end = nullptr;
      double value = std::strtod(word.c_str(), &end);
      if (end == word.c_str() || *end != '\0') fail(name, where, key, "`" + word + "` is not a number");
      if (!std::isfinite(value)) fail(name, where, key, "`" + word + "` is not finite");
      values.push_back(value);
    }
    const Field& field = list[found->second];
    if (field.count == 0 && values.size() < charge_points)
      fail(name, where, key, "expected " + std::to_string(charge_points) + " or more values, got " +
                                 std::to_string(values.size()));
    if (field.count > 0 && values.size() != field.count)
      fail(name, where, key, "expected " + std::to_string(field.count) + " values, got " +
                                 std::to_string(values.size()));
    if (field.scalar) *field.scalar = values[0];
    else *field.values = values;
  }

  // Check every key is there, and one band curve or more
  auto is_band = [](const std::string& key) { return key.rfind("osc_band", 0) == 0; };
  for (const Field& field : list)
    if (!is_band(field.name) && !seen.count(field.name)) fail(name, "end", field.name, "missing");
  bool any_band = false;
  for (const Field& field : list) any_band = any_band || (is_band(field.name) && seen.count(field.name));
  if (!any_band) fail(name, "end", "osc_band0_hz", "missing, with every other band curve");

  // Check the values make sense
  auto line_of = [&](const char* key) { return std::to_string(seen[key]); };
  auto positive = [&](const char* key, double value) {
    if (!(value > 0)) fail(name, line_of(key), key, "must be positive");
  };
  auto increasing = [&](const char* key, const std::vector<double>& grid) {
    for (std::size_t k = 1; k < grid.size(); ++k)
      if (!(grid[k] > grid[k - 1])) fail(name, line_of(key), key, "grid must increase");
  };
  auto all_positive = [&](const char* key, const std::vector<double>& values) {
    for (double value : values)
      if (!(value > 0)) fail(name, line_of(key), key, "every value must be positive");
  };
  positive("fref_hz", p.fref_hz);
  positive("vdd_v", p.vdd_v);
  increasing("pump_vout_v", p.pump_vout_v);
  all_positive("pump_up_a", p.pump_up_a);
  all_positive("pump_down_a", p.pump_down_a);
  all_positive("pump_bit_a", p.pump_bit_a);
  all_positive("pump_step_gain", p.pump_step_gain);
  if (std::fabs(p.pump_step_gain[0] - 1) > 1e-6) fail(name, line_of("pump_step_gain"), "pump_step_gain", "first value must be 1");
  if (!(p.pump_step_gain[3] > 1)) fail(name, line_of("pump_step_gain"), "pump_step_gain", "step 3 must be above step 0");
  positive("pump_charge_v", p.pump_charge_v);
  increasing("pump_charge_offset_s", p.pump_charge_offset_s);
  for (const char* key : {"pump_charge_low_c", "pump_charge_high_c"})
    if (list[index[key]].values->size() != p.pump_charge_offset_s.size())
      fail(name, line_of(key), key,
           std::to_string(list[index[key]].values->size()) + " values against " +
               std::to_string(p.pump_charge_offset_s.size()) + " in pump_charge_offset_s");
  all_positive("filter_r_ohm", p.filter_r_ohm);
  for (const char* key : {"filter_c1_f", "filter_c2_f", "filter_r3_ohm", "filter_c3_f", "filter_vp_v", "filter_rp_ohm",
                          "pfd_reset_s"})
    positive(key, *list[index[key]].scalar);
  all_positive("pfd_window_s", p.pfd_window_s);
  if (!(p.pfd_miss_s >= 1 / p.fref_hz))
    fail(name, line_of("pfd_miss_s"), "pfd_miss_s", "shorter than one reference period");
  increasing("osc_vtune_v", p.osc_vtune_v);
  for (int band = 0; band < 8; ++band) {
    std::string key = "osc_band" + std::to_string(band) + "_hz";
    if (seen.count(key)) all_positive(key.c_str(), p.osc_band_hz[band]);
  }
  for (const char* key : {"osc_input_f", "div_delay_s", "bias_start_s", "ring_start_s"})
    if (*list[index[key]].scalar < 0) fail(name, line_of(key), key, "must not be negative");
  return p;
}

Parameters load_parameters(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw ParameterError(path + ": cannot open the parameter file");
  std::stringstream text;
  text << file.rdbuf();
  if (file.bad()) throw ParameterError(path + ": cannot read the parameter file");
  return parse_parameters(text.str(), path);
}

void scale_oscillator(Parameters& parameters, double factor) {
  for (auto& curve : parameters.osc_band_hz)
    for (double& frequency : curve) frequency *= factor;
}

}  // namespace hualock
