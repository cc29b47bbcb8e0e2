// Hualock model command line

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstring>
#include <fstream>
#include <initializer_list>
#include <iostream>
#include <map>
#include <set>
#include <string>

#include "hualock/model.hpp"

using namespace hualock;

namespace {

const char* usage =
    "usage: hualock-model --parameters FILE SCENARIO [options]\n"
    "scenarios: cold-start, relock, bandwidth, all, benchmark,\n"
    "           linear --ratio N --band B --code C,\n"
    "           phase-step --gain low|high --ratio N --band B --code C [--step-deg 30] [--after-us 4] --trace FILE,\n"
    "           jitter --noise FILE [--ratio 9] [--spectra FILE]\n";

class UsageError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

void emit(const std::string& name, double value, int digits = 6) {
  std::printf("%s = %.*g\n", name.c_str(), digits, value);
}

void note(const std::string& text) { std::fprintf(stderr, "%s\n", text.c_str()); }

std::string label(const char* what, int ratio, double phase) {
  char text[80];
  std::snprintf(text, sizeof text, "%s N = %d, phase %.1f", what, ratio, phase);
  return text;
}

std::string microseconds(double seconds) {
  char text[40];
  std::snprintf(text, sizeof text, "%.3f us", seconds * 1e6);
  return text;
}

std::string suffix(int ratio) { return "_n" + std::to_string(ratio); }

// Options of one scenario, as --key value pairs
class Options {
 public:
  Options(std::string scenario, std::map<std::string, std::string> values)
      : scenario_(std::move(scenario)), values_(std::move(values)) {}

  bool has(const std::string& key) const { return values_.count(key) > 0; }

  std::string text(const std::string& key) const {
    auto found = values_.find(key);
    if (found == values_.end()) throw UsageError(scenario_ + " needs --" + key);
    return found->second;
  }

  double number(const std::string& key) const {
    std::string value = text(key);
    char* end = nullptr;
    double result = std::strtod(value.c_str(), &end);
    if (end == value.c_str() || *end || !std::isfinite(result))
      throw UsageError("--" + key + " needs a number, got `" + value + "`");
    return result;
  }

  void allow(std::initializer_list<const char*> keys) const {
    for (const auto& [key, value] : values_)
      if (std::find_if(keys.begin(), keys.end(), [&](const char* known) { return key == known; }) == keys.end())
        throw UsageError(scenario_ + " takes no option --" + key);
  }

  int integer(const std::string& key, int low, int high) const {
    double value = number(key);
    if (value != std::floor(value)) throw UsageError("--" + key + " needs an integer");
    if (value < low || value > high)
      throw UsageError("--" + key + " must be " + std::to_string(low) + " to " + std::to_string(high));
    return static_cast<int>(value);
  }

 private:
  std::string scenario_;
  std::map<std::string, std::string> values_;
};

// Linear loop in low and high gain at a band and code, each name carrying tail before its unit
void emit_linear_loop(const Parameters& parameters, int ratio, int band, int code, const std::string& tail) {
  LinearLoop low = linear_loop(parameters, ratio, band, code, 0);
  LinearLoop high = linear_loop(parameters, ratio, band, code, 3);
  emit("vlock" + tail + "_v", low.lock_voltage_v);
  emit("kvco" + tail + "_mhz_per_v", low.oscillator_gain_hz_per_v / 1e6);
  emit("bw_low" + tail + "_mhz", low.response.bandwidth_hz / 1e6);
  emit("peaking_low" + tail + "_db", low.response.peaking_db);
  emit("bw_high" + tail + "_mhz", high.response.bandwidth_hz / 1e6);
  emit("peaking_high" + tail + "_db", high.response.peaking_db);
  emit("pump_gain_near_lock_low" + tail, low.pump_small_signal_a / low.pump_current_a);
  emit("pump_gain_near_lock_high" + tail, high.pump_small_signal_a / high.pump_current_a);

  // Same loops on the DC current
  emit("bw_low_dc" + tail + "_mhz", low.dc_response.bandwidth_hz / 1e6);
  emit("peaking_low_dc" + tail + "_db", low.dc_response.peaking_db);
  emit("bw_high_dc" + tail + "_mhz", high.dc_response.bandwidth_hz / 1e6);
  emit("peaking_high_dc" + tail + "_db", high.dc_response.peaking_db);
}

struct Figures {
  bool failed = false;
  std::map<int, ColdStartCase> first_case;   // phase 0 at each ratio
};

// Cold start

void cold_start(const Parameters& parameters, Figures& figures) {
  const LogicFactory logic = make_rtl_logic;
  std::vector<std::optional<double>> all;
  std::vector<ColdStartCase> cases;
  for (int ratio = 6; ratio <= 9; ++ratio) {
    std::vector<std::optional<double>> at_ratio;
    double extrapolated = 0;
    for (int k = 0; k < 8; ++k) {
      ColdStartCase run = cold_start_case(parameters, logic, ratio, 45.0 * k);
      extrapolated = std::max(extrapolated, run.extrapolated_trim_s);
      std::string name = label("cold start", ratio, run.phase_deg);
      if (run.lock_time_s)
        note(name + ": " + microseconds(*run.lock_time_s) + ", band " + std::to_string(run.band) + ", code " +
             std::to_string(run.code));
      else
        note(name + " failed: " + run.failure);
      at_ratio.push_back(run.lock_time_s);
      all.push_back(run.lock_time_s);
      cases.push_back(run);
      if (k == 0) figures.first_case[ratio] = run;
    }
    if (auto worst = worst_of(at_ratio)) emit("cold_lock" + suffix(ratio) + "_us", worst->value * 1e6);

    // Flag a trim whose test step left the measured tuning curves
    emit("trim_extrapolated" + suffix(ratio) + "_ns", extrapolated * 1e9);
    if (extrapolated > 0)
      note("flag: the trim's test step at N = " + std::to_string(ratio) + " ran vtune outside the tuning curves' " +
           "grid for " + std::to_string(extrapolated * 1e9) + " ns, where the model holds their end values, so " +
           "its count difference reads low and its code high");
    const ColdStartCase& first = figures.first_case[ratio];
    if (first.lock_time_s) {
      emit("band" + suffix(ratio), first.band);
      emit("code" + suffix(ratio), first.code);
      emit("trim_diff" + suffix(ratio), first.trim_difference);
    }
  }
  if (auto worst = worst_of(all)) {
    emit("cold_lock_us", worst->value * 1e6);
    note(label("worst cold start at", cases[worst->index].ratio, cases[worst->index].phase_deg));
  } else {
    figures.failed = true;
    note("cold_lock_us not given: a cold start failed");
  }
}

// Relock

void relock(const Parameters& parameters, Figures& figures) {
  const LogicFactory logic = make_rtl_logic;
  std::vector<std::optional<double>> all;
  std::vector<RelockCase> cases;
  for (int ratio = 6; ratio <= 9; ++ratio) {
    std::vector<std::optional<double>> at_ratio;
    for (int k = 0; k < 16; ++k) {
      RelockCase run = relock_case(parameters, logic, ratio, 22.5 * k);
      std::string name = label("relock", ratio, run.phase_deg);
      note(run.relock_time_s ? name + ": " + microseconds(*run.relock_time_s) : name + " failed: " + run.failure);
      at_ratio.push_back(run.relock_time_s);
      all.push_back(run.relock_time_s);
      cases.push_back(run);
    }
    if (auto worst = worst_of(at_ratio)) emit("relock" + suffix(ratio) + "_us", worst->value * 1e6);
  }
  if (auto worst = worst_of(all)) {
    emit("relock_us", worst->value * 1e6);
    note(label("worst relock at", cases[worst->index].ratio, cases[worst->index].phase_deg));
  } else {
    figures.failed = true;
    note("relock_us not given: a relock failed");
  }
}

// Bandwidth at the model's own trim

void bandwidth(const Parameters& parameters, Figures& figures, bool print_codes) {
  for (int ratio : {6, 9}) {
    if (!figures.first_case.count(ratio))
      figures.first_case[ratio] = cold_start_case(parameters, make_rtl_logic, ratio, 0);
    const ColdStartCase& run = figures.first_case[ratio];
    if (!run.lock_time_s) {
      figures.failed = true;
      note("bandwidth at N = " + std::to_string(ratio) + " not given: its cold start failed: " + run.failure);
      continue;
    }
    if (print_codes) {
      emit("band" + suffix(ratio), run.band);
      emit("code" + suffix(ratio), run.code);
    }
    try {
      emit_linear_loop(parameters, ratio, run.band, run.code, suffix(ratio));
    } catch (const ModelError& error) {
      figures.failed = true;
      note("bandwidth at N = " + std::to_string(ratio) + " not given: " + error.what());
    }
  }
}

// Linear loop at a given band and code

int linear_command(const Parameters& parameters, const Options& options) {
  int ratio = options.integer("ratio", 6, 9), band = options.integer("band", 0, 7), code = options.integer("code", 1, 31);
  try {
    emit_linear_loop(parameters, ratio, band, code, "");
  } catch (const ModelError& error) {
    note("linear loop at N = " + std::to_string(ratio) + ", band " + std::to_string(band) + ", code " +
         std::to_string(code) + " failed: " + error.what());
    return 1;
  }
  return 0;
}

// Phase step

int phase_step_command(const Parameters& parameters, const Options& options) {
  std::string gain = options.text("gain");
  if (gain != "low" && gain != "high") throw UsageError("--gain must be low or high");
  int ratio = options.integer("ratio", 6, 9), band = options.integer("band", 0, 7), code = options.integer("code", 1, 31);
  double step = options.has("step-deg") ? options.number("step-deg") : 30.0;
  double after = options.has("after-us") ? options.number("after-us") * 1e-6 : 4e-6;
  std::string path = options.text("trace");

  PhaseStepTrace trace = phase_step(parameters, make_rtl_logic, ratio, band, code, gain == "high", step, after);
  if (!trace.failure.empty()) {
    note("phase step failed: " + trace.failure);
    return 1;
  }
  std::ofstream file(path);
  if (!file) throw ModelError("cannot write " + path);
  file.precision(12);
  for (const auto& [time, error] : trace.errors) file << time << " " << error << "\n";
  file.close();
  if (!file) throw ModelError("cannot write " + path);
  emit("step_time_s", trace.step_time_s, 12);
  emit("trace_lines", static_cast<double>(trace.errors.size()));
  return 0;
}

// Jitter at the model's own trim

void write_spectra(const std::string& path, const JitterEstimate& estimate) {
  std::ofstream file(path);
  if (!file) throw ModelError("cannot write " + path);
  file << "frequency_hz";
  for (const SourceJitter& source : estimate.sources) file << " " << noise_kind_name(source.kind) << "." << source.name;
  file << " total\n";
  file.precision(6);
  file << std::scientific;
  for (std::size_t k = 0; k < estimate.frequency_hz.size(); ++k) {
    file << estimate.frequency_hz[k];
    for (const SourceJitter& source : estimate.sources) file << " " << source.output[k];
    file << " " << estimate.total[k] << "\n";
  }
  file.close();
  if (!file) throw ModelError("cannot write " + path);
}

int jitter_command(const Parameters& parameters, const Options& options) {
  options.allow({"noise", "ratio", "spectra"});
  int ratio = options.has("ratio") ? options.integer("ratio", 6, 9) : 9;
  NoiseSources noise = load_noise(options.text("noise"));

  // Figure names carry the source name alone, so it must not repeat under another kind
  std::set<std::string> names;
  for (const NoiseSource& source : noise.sources)
    if (!names.insert(source.name).second)
      throw ParameterError(noise.file + ": source name " + source.name + " is given under two kinds");
  note("noise file " + noise.file + ": " + std::to_string(noise.sources.size()) + " sources");

  // Trim at reference phase 0
  ColdStartCase run = cold_start_case(parameters, make_rtl_logic, ratio, 0);
  std::string name = label("cold start", ratio, run.phase_deg);
  if (!run.lock_time_s) {
    note(name + " failed: " + run.failure);
    note("jitter not given: its cold start failed");
    return 1;
  }
  note(name + ": " + microseconds(*run.lock_time_s) + ", band " + std::to_string(run.band) + ", code " +
       std::to_string(run.code));
  emit("band" + suffix(ratio), run.band);
  emit("code" + suffix(ratio), run.code);

  // Shape the sources by the low-gain loop
  JitterEstimate estimate;
  try {
    estimate = jitter_estimate(noise, parameters, ratio, run.band, run.code, 0);
  } catch (const ModelError& error) {
    note(std::string("jitter not given: ") + error.what());
    return 1;
  }
  if (options.has("spectra")) {
    std::string path = options.text("spectra");
    write_spectra(path, estimate);
    note("shaped spectra written to " + path);
  }

  emit("kvco_jitter_mhz_per_v", estimate.loop.oscillator_gain_hz_per_v / 1e6);
  emit("bw_jitter_mhz", estimate.loop.response.bandwidth_hz / 1e6);
  emit("jitter_ps", estimate.jitter_s * 1e12);
  for (const SourceJitter& source : estimate.sources) {
    emit("jitter_" + source.name + "_ps", source.jitter_s * 1e12);
    emit("jitter_" + source.name + "_pct", source.share * 100);
  }
  return 0;
}

// Benchmark

int benchmark(const Parameters& parameters) {
  const double span = 200e-6;
  double begin = cpu_seconds();
  Loop loop(parameters, make_rtl_logic());
  loop.start(9);
  loop.run_until(span);
  double used = cpu_seconds() - begin;
  if (!(used > 0)) throw ModelError("the process CPU time did not advance");
  emit("simulated_us", span * 1e6);
  emit("cpu_s", used);
  emit("simulated_us_per_cpu_s", span * 1e6 / used);
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    // Read the command line
    std::string parameters_path, scenario;
    std::map<std::string, std::string> options;
    for (int k = 1; k < argc; ++k) {
      std::string word = argv[k];
      if (word.rfind("--", 0) == 0) {
        if (k + 1 >= argc) throw UsageError(word + " needs a value");
        std::string key = word.substr(2);
        if (key == "parameters") parameters_path = argv[++k];
        else options[key] = argv[++k];
      } else if (scenario.empty()) {
        scenario = word;
      } else {
        throw UsageError("unexpected argument `" + word + "`");
      }
    }
    if (parameters_path.empty()) throw UsageError("--parameters FILE is required");
    if (scenario.empty()) throw UsageError("no scenario given");
    bool with_options = scenario == "phase-step" || scenario == "linear" || scenario == "jitter";
    if (!with_options && !options.empty())
      throw UsageError(scenario + " takes no option --" + options.begin()->first);

    Parameters parameters = load_parameters(parameters_path);

    // Run the scenario
    Figures figures;
    if (scenario == "cold-start") {
      cold_start(parameters, figures);
    } else if (scenario == "relock") {
      relock(parameters, figures);
    } else if (scenario == "bandwidth") {
      bandwidth(parameters, figures, true);
    } else if (scenario == "all") {
      cold_start(parameters, figures);
      relock(parameters, figures);
      bandwidth(parameters, figures, false);
    } else if (scenario == "linear") {
      return linear_command(parameters, Options(scenario, options));
    } else if (scenario == "phase-step") {
      return phase_step_command(parameters, Options(scenario, options));
    } else if (scenario == "jitter") {
      return jitter_command(parameters, Options(scenario, options));
    } else if (scenario == "benchmark") {
      return benchmark(parameters);
    } else {
      throw UsageError("unknown scenario `" + scenario + "`");
    }
    std::fflush(stdout);
    return figures.failed ? 1 : 0;
  } catch (const UsageError& error) {
    std::fprintf(stderr, "hualock-model: %s\n%s", error.what(), usage);
    return 2;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "hualock-model: %s\n", error.what());
    return 2;
  }
}
