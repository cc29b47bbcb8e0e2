// Noise sources and loop jitter

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "hualock/model.hpp"

namespace hualock {

namespace {

const NoiseKind kinds[] = {NoiseKind::oscillator, NoiseKind::vtune, NoiseKind::pump, NoiseKind::input};

std::string strip(const std::string& text) {
  const char* blank = " \t\r\n";
  std::size_t first = text.find_first_not_of(blank);
  if (first == std::string::npos) return "";
  return text.substr(first, text.find_last_not_of(blank) - first + 1);
}

bool valid_name(const std::string& name) {
  if (name.empty() || name[0] < 'a' || name[0] > 'z') return false;
  for (char c : name)
    if (!((c >= 'a' && c <= 'z') || (c >= '0' && c <= '9') || c == '_')) return false;
  return true;
}

[[noreturn]] void fail(const std::string& file, int line, const std::string& message) {
  throw ParameterError(file + ":" + std::to_string(line) + ": " + message);
}

// Every word as a number, or nothing when one is not
std::vector<double> numbers(const std::string& text) {
  std::istringstream words(text);
  std::vector<double> values;
  std::string word;
  while (words >> word) {
    char* end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (end == word.c_str() || *end != '\0') return {};
    values.push_back(value);
  }
  return values;
}

// Grid from low to high, 200 points a decade on exact decade steps, ending at high
std::vector<double> integration_grid(double low, double high) {
  const double per_decade = 200;
  int steps = static_cast<int>(std::ceil(std::log10(high / low) * per_decade - 1e-9));
  std::vector<double> grid;
  for (int k = 0; k < steps; ++k) grid.push_back(low * std::pow(10.0, k / per_decade));
  grid.push_back(high);
  return grid;
}

std::string hertz(double value) {
  char text[40];
  std::snprintf(text, sizeof text, "%.6g Hz", value);
  return text;
}

double trapezoid(const std::vector<double>& x, const std::vector<double>& y) {
  double sum = 0;
  for (std::size_t k = 1; k < x.size(); ++k) sum += 0.5 * (y[k] + y[k - 1]) * (x[k] - x[k - 1]);
  return sum;
}

}  // namespace

const char* noise_kind_name(NoiseKind kind) {
  switch (kind) {
    case NoiseKind::oscillator: return "oscillator";
    case NoiseKind::vtune: return "vtune";
    case NoiseKind::pump: return "pump";
    case NoiseKind::input: return "input";
  }
  return "unknown";
}

// Noise file

NoiseSources parse_noise(const std::string& text, const std::string& name) {
  NoiseSources noise;
  noise.file = name;
  bool have_frequencies = false;

  std::istringstream stream(text);
  std::string raw;
  int number = 0;
  while (std::getline(stream, raw)) {
    ++number;
    std::string line = strip(raw.substr(0, raw.find('#')));
    if (line.empty()) continue;

    // Split key and numbers
    std::size_t equals = line.find('=');
    std::vector<double> values;
    if (equals != std::string::npos) values = numbers(line.substr(equals + 1));
    if (values.empty()) fail(name, number, "not a key = numbers line");
    std::string key = strip(line.substr(0, equals));

    // Frequency grid
    if (key == "frequency_hz") {
      if (have_frequencies) fail(name, number, "frequency_hz is given twice");
      for (std::size_t k = 0; k < values.size(); ++k)
        if (!std::isfinite(values[k]) || !(values[k] > 0) || (k > 0 && !(values[k] > values[k - 1])))
          fail(name, number, "frequencies must be positive and rising");
      noise.frequency_hz = values;
      have_frequencies = true;
      continue;
    }

    // One source
    std::size_t dot = key.find('.');
    if (dot == std::string::npos || !have_frequencies)
      fail(name, number, key + " is no kind.name after frequency_hz");
    std::string kind_text = key.substr(0, dot), source_name = key.substr(dot + 1);
    NoiseSource source;
    auto kind = std::find_if(std::begin(kinds), std::end(kinds),
                             [&](NoiseKind k) { return kind_text == noise_kind_name(k); });
    if (kind == std::end(kinds)) fail(name, number, kind_text + " is no kind of noise source");
    source.kind = *kind;
    source.name = source_name;
    if (!valid_name(source_name)) fail(name, number, source_name + " is no source name");
    for (const NoiseSource& other : noise.sources)
      if (other.kind == source.kind && other.name == source.name) fail(name, number, key + " is given twice");
    if (values.size() != noise.frequency_hz.size())
      fail(name, number, key + " has " + std::to_string(values.size()) + " densities for " +
                             std::to_string(noise.frequency_hz.size()) + " frequencies");
    for (double value : values)
      if (!std::isfinite(value) || value < 0) fail(name, number, key + " has a density that is negative or not finite");
    source.density = values;
    noise.sources.push_back(source);
  }

  if (!have_frequencies || noise.sources.empty()) throw ParameterError(name + " holds no frequencies or no sources");
  return noise;
}

NoiseSources load_noise(const std::string& path) {
  std::ifstream file(path);
  if (!file) throw ParameterError("missing noise file " + path);
  std::stringstream text;
  text << file.rdbuf();
  if (file.bad()) throw ParameterError(path + ": cannot read the noise file");
  return parse_noise(text.str(), path);
}

// Spectra

double noise_density(const std::vector<double>& frequency_hz, const std::vector<double>& density, double at) {
  if (frequency_hz.size() < 2 || density.size() != frequency_hz.size())
    throw ModelError("a noise spectrum needs two or more frequencies and a density for each");
  if (!(at >= frequency_hz.front() * (1 - 1e-9)) || !(at <= frequency_hz.back() * (1 + 1e-9)))
    throw ModelError(hertz(at) + " lies outside the noise grid of " + hertz(frequency_hz.front()) + " to " +
                     hertz(frequency_hz.back()));
  at = std::clamp(at, frequency_hz.front(), frequency_hz.back());
  std::size_t k = std::upper_bound(frequency_hz.begin(), frequency_hz.end(), at) - frequency_hz.begin();
  k = std::clamp<std::size_t>(k, 1, frequency_hz.size() - 1);

  // Floor zero densities so that their logarithm exists, but keep a silent segment at zero
  if (density[k - 1] == 0 && density[k] == 0) return 0;
  double low = std::log(std::max(density[k - 1], 1e-300)), high = std::log(std::max(density[k], 1e-300));
  double share = std::log(at / frequency_hz[k - 1]) / std::log(frequency_hz[k] / frequency_hz[k - 1]);
  return std::exp(low + share * (high - low));
}

double integrated_jitter(const std::vector<double>& frequency_hz, const std::vector<double>& density, double low_hz,
                         double high_hz, double carrier_hz) {
  if (!(low_hz > 0) || !(high_hz > low_hz)) throw ModelError("the jitter band needs 0 < low < high");
  if (!(carrier_hz > 0)) throw ModelError("the carrier must be positive");
  std::vector<double> grid = integration_grid(low_hz, high_hz), values;
  for (double frequency : grid) values.push_back(noise_density(frequency_hz, density, frequency));
  return std::sqrt(trapezoid(grid, values)) / (2 * M_PI * carrier_hz);
}

double shaped_noise(const Parameters& parameters, const LinearLoop& loop, NoiseKind kind, double density,
                    double frequency_hz) {
  double omega = 2 * M_PI * frequency_hz;
  double kvco = loop.oscillator_gain_hz_per_v;
  std::complex<double> impedance = filter_impedance(parameters, loop.step, omega);
  std::complex<double> gain =
      loop.pump_small_signal_a * kvco / loop.ratio * impedance / std::complex<double>(0, omega);
  double suppression = std::norm(1.0 / (1.0 + gain));
  switch (kind) {
    case NoiseKind::oscillator: return density * suppression;
    case NoiseKind::vtune: return density * std::pow(kvco / frequency_hz, 2) * suppression;
    case NoiseKind::pump: return density * std::pow(kvco * std::abs(impedance) / frequency_hz, 2) * suppression;
    case NoiseKind::input: return density * loop.ratio * loop.ratio * std::norm(gain / (1.0 + gain));
  }
  throw ModelError("unknown noise kind");
}

// Jitter of the loop

JitterEstimate jitter_estimate(const NoiseSources& noise, const Parameters& parameters, int ratio, int band, int code,
                               int step) {
  if (noise.sources.empty()) throw ModelError(noise.file + " holds no noise sources");
  JitterEstimate estimate;
  estimate.loop = linear_loop(parameters, ratio, band, code, step);
  estimate.carrier_hz = ratio * parameters.fref_hz;
  estimate.frequency_hz = integration_grid(jitter_low_hz, jitter_high_hz);
  const std::vector<double>& grid = estimate.frequency_hz;
  estimate.total.assign(grid.size(), 0);

  // Shape and integrate each source
  double total_variance = 0;
  std::vector<double> variances;
  for (const NoiseSource& source : noise.sources) {
    SourceJitter result;
    result.kind = source.kind;
    result.name = source.name;
    for (std::size_t k = 0; k < grid.size(); ++k) {
      double density = noise_density(noise.frequency_hz, source.density, grid[k]);
      double output = shaped_noise(parameters, estimate.loop, source.kind, density, grid[k]);
      result.output.push_back(output);
      estimate.total[k] += output;
    }
    double variance = trapezoid(grid, result.output);
    if (!std::isfinite(variance))
      throw ModelError(std::string(noise_kind_name(source.kind)) + "." + source.name + " integrates to no finite jitter");
    result.jitter_s = std::sqrt(variance) / (2 * M_PI * estimate.carrier_hz);
    variances.push_back(variance);
    total_variance += variance;
    estimate.sources.push_back(result);
  }

  // A total of zero has no shares and would pass any limit
  if (!(total_variance > 0)) throw ModelError(noise.file + ": the noise sources integrate to no jitter");
  for (std::size_t k = 0; k < variances.size(); ++k) estimate.sources[k].share = variances[k] / total_variance;
  estimate.jitter_s = std::sqrt(total_variance) / (2 * M_PI * estimate.carrier_hz);
  return estimate;
}

}  // namespace hualock
