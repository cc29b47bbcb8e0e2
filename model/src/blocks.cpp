// Pump, oscillator and filter equations

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>

#include "hualock/model.hpp"

namespace hualock {

using Matrix = std::array<std::array<double, 3>, 3>;

double interpolate(const std::vector<double>& grid, const std::vector<double>& values, double at) {
  if (at <= grid.front()) return values.front();
  if (at >= grid.back()) return values.back();
  std::size_t k = std::upper_bound(grid.begin(), grid.end(), at) - grid.begin() - 1;
  double share = (at - grid[k]) / (grid[k + 1] - grid[k]);
  return values[k] + share * (values[k + 1] - values[k]);
}

// Pump

namespace {

double code_current(const Parameters& p, int code, int step) {
  double sum = 0;
  for (int bit = 0; bit < 5; ++bit)
    if (code >> bit & 1) sum += p.pump_bit_a[bit];
  return sum * p.pump_step_gain[std::clamp(step, 0, 3)];
}

}  // namespace

// The pump's output devices run out of headroom at the rails (the cp bench holds the measured current to
// within about 0.1 V of each rail), so neither source drives vctrl past its rail.
double pump_up_current(const Parameters& p, int code, int step, double volts) {
  if (volts >= p.vdd_v) return 0;
  return code_current(p, code, step) * interpolate(p.pump_vout_v, p.pump_up_a, volts) /
         interpolate(p.pump_vout_v, p.pump_up_a, 0.6);
}

double pump_down_current(const Parameters& p, int code, int step, double volts) {
  if (volts <= 0) return 0;
  return code_current(p, code, step) * interpolate(p.pump_vout_v, p.pump_down_a, volts) /
         interpolate(p.pump_vout_v, p.pump_up_a, 0.6);
}

double pump_ideal_charge(const Parameters& p, int code, int step, double volts, double offset_s) {
  double lead = offset_s + p.pfd_skew_s;  // down minus up at the flip-flops
  double up_width = p.pfd_reset_s + std::max(lead, 0.0);
  double down_width = p.pfd_reset_s + std::max(-lead, 0.0);
  return pump_up_current(p, code, step, volts) * up_width - pump_down_current(p, code, step, volts) * down_width;
}

namespace {

std::string picoseconds(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.1f ps", seconds * 1e12);
  return text;
}

void check_charge_table(const Parameters& p) {
  const auto& offsets = p.pump_charge_offset_s;
  if (offsets.size() < 5)
    throw ModelError("the charge-per-cycle table has " + std::to_string(offsets.size()) + " offsets, fewer than 5");
  if (p.pump_charge_low_c.size() != offsets.size() || p.pump_charge_high_c.size() != offsets.size())
    throw ModelError("the charge-per-cycle table has " + std::to_string(offsets.size()) + " offsets, " +
                     std::to_string(p.pump_charge_low_c.size()) + " step 0 charges and " +
                     std::to_string(p.pump_charge_high_c.size()) + " step 3 charges");
  for (std::size_t k = 1; k < offsets.size(); ++k)
    if (!(offsets[k] > offsets[k - 1])) throw ModelError("the charge-per-cycle table's offsets do not increase");
}

}  // namespace

double pump_excess_charge(const Parameters& p, int code, int step, double volts, double offset_s) {
  check_charge_table(p);
  const int bench_code = 16, low_step = 0, high_step = 3;
  const double vb = p.pump_charge_v;
  double at = std::clamp(offset_s, p.pump_charge_offset_s.front(), p.pump_charge_offset_s.back());
  double low = interpolate(p.pump_charge_offset_s, p.pump_charge_low_c, at) -
               pump_ideal_charge(p, bench_code, low_step, vb, at);
  double high = interpolate(p.pump_charge_offset_s, p.pump_charge_high_c, at) -
                pump_ideal_charge(p, bench_code, high_step, vb, at);
  auto total = [&](int c, int s, double v) { return pump_up_current(p, c, s, v) + pump_down_current(p, c, s, v); };
  double low_current = total(bench_code, low_step, vb), high_current = total(bench_code, high_step, vb);
  double current = total(code, step, volts);
  if (current <= low_current) return low * current / low_current;
  return low + (high - low) * (current - low_current) / (high_current - low_current);
}

double pump_charge_per_cycle(const Parameters& p, int code, int step, double volts, double offset_s) {
  return pump_ideal_charge(p, code, step, volts, offset_s) + pump_excess_charge(p, code, step, volts, offset_s);
}

double pump_small_signal_current(const Parameters& p, int code, int step, double volts) {
  check_charge_table(p);
  auto charge = [&](double offset) { return pump_charge_per_cycle(p, code, step, volts, offset); };

  // Find the balance point by bisection over a period either side
  double below = -1 / p.fref_hz, above = 1 / p.fref_hz;
  if (!(charge(below) < 0 && charge(above) > 0)) throw ModelError("the pump's charge per cycle has no zero");
  for (int k = 0; k < 60; ++k) {
    double middle = 0.5 * (below + above);
    (charge(middle) < 0 ? below : above) = middle;
  }
  double balance = 0.5 * (below + above);

  // Fit a line to the bench's own offsets near it
  std::vector<double> offsets, charges;
  for (double offset : p.pump_charge_offset_s) {
    if (std::fabs(offset - balance) > near_lock_span_s * (1 + 1e-9)) continue;
    offsets.push_back(offset);
    charges.push_back(charge(offset));
  }
  if (offsets.size() < near_lock_points)
    throw ModelError("the charge-per-cycle table has " + std::to_string(offsets.size()) + " offsets within " +
                     picoseconds(near_lock_span_s) + " of the balance point at " + picoseconds(balance) +
                     ", fewer than " + std::to_string(near_lock_points));
  double mean_offset = 0, mean_charge = 0;
  for (std::size_t k = 0; k < offsets.size(); ++k) mean_offset += offsets[k], mean_charge += charges[k];
  mean_offset /= offsets.size();
  mean_charge /= offsets.size();
  double products = 0, squares = 0;
  for (std::size_t k = 0; k < offsets.size(); ++k) {
    products += (offsets[k] - mean_offset) * (charges[k] - mean_charge);
    squares += (offsets[k] - mean_offset) * (offsets[k] - mean_offset);
  }
  return products / squares;
}

// Oscillator

namespace {

// The tuning curve of a band, which the parameter file must hold
const std::vector<double>& band_curve(const Parameters& p, int band) {
  const auto& curve = p.osc_band_hz[band & 7];
  if (curve.empty())
    throw ParameterError(p.file + ": band " + std::to_string(band & 7) + " was not measured, and a run reached it");
  return curve;
}

}  // namespace

double oscillator_frequency(const Parameters& p, int band, double vtune) {
  return interpolate(p.osc_vtune_v, band_curve(p, band), vtune);
}

double oscillator_gain(const Parameters& p, int band, double vtune) {
  const auto& grid = p.osc_vtune_v;
  const auto& curve = band_curve(p, band);
  if (vtune < grid.front() || vtune > grid.back()) return 0;
  auto slope = [&](std::size_t k) { return (curve[k + 1] - curve[k]) / (grid[k + 1] - grid[k]); };
  std::size_t last = grid.size() - 2;
  for (std::size_t k = 0; k <= last; ++k) {
    if (vtune == grid[k] && k > 0) return 0.5 * (slope(k - 1) + slope(k));
    if (vtune >= grid[k] && vtune <= grid[k + 1]) return slope(k);
  }
  return slope(last);
}

std::optional<double> lock_voltage(const Parameters& p, int band, double frequency) {
  const auto& grid = p.osc_vtune_v;
  const auto& curve = band_curve(p, band);
  for (std::size_t k = 0; k + 1 < grid.size(); ++k) {
    double low = std::min(curve[k], curve[k + 1]), high = std::max(curve[k], curve[k + 1]);
    if (frequency < low || frequency > high || curve[k + 1] == curve[k]) continue;
    return grid[k] + (frequency - curve[k]) * (grid[k + 1] - grid[k]) / (curve[k + 1] - curve[k]);
  }
  return std::nullopt;
}

// Filter

namespace {

// Eigenvalues and vectors of a symmetric 3 x 3 matrix by cyclic Jacobi rotations.
void symmetric_eigen(Matrix a, std::array<double, 3>& values, Matrix& vectors) {
  vectors = {{{1, 0, 0}, {0, 1, 0}, {0, 0, 1}}};
  for (int sweep = 0; sweep < 50; ++sweep) {
    double off = std::fabs(a[0][1]) + std::fabs(a[0][2]) + std::fabs(a[1][2]);
    double scale = std::fabs(a[0][0]) + std::fabs(a[1][1]) + std::fabs(a[2][2]);
    if (off <= 1e-18 * scale) break;
    for (int p = 0; p < 2; ++p) {
      for (int q = p + 1; q < 3; ++q) {
        if (a[p][q] == 0) continue;
        double theta = (a[q][q] - a[p][p]) / (2 * a[p][q]);
        double t = (theta >= 0 ? 1 : -1) / (std::fabs(theta) + std::sqrt(theta * theta + 1));
        double c = 1 / std::sqrt(t * t + 1), s = t * c;
        for (int k = 0; k < 3; ++k) {
          double akp = a[k][p], akq = a[k][q];
          a[k][p] = c * akp - s * akq;
          a[k][q] = s * akp + c * akq;
        }
        for (int k = 0; k < 3; ++k) {
          double apk = a[p][k], aqk = a[q][k];
          a[p][k] = c * apk - s * aqk;
          a[q][k] = s * apk + c * aqk;
        }
        for (int k = 0; k < 3; ++k) {
          double vkp = vectors[k][p], vkq = vectors[k][q];
          vectors[k][p] = c * vkp - s * vkq;
          vectors[k][q] = s * vkp + c * vkq;
        }
      }
    }
  }
  for (int k = 0; k < 3; ++k) values[k] = a[k][k];
}

}  // namespace

LoopFilter::LoopFilter(const Parameters& p) : vp_(p.filter_vp_v), rp_(p.filter_rp_ohm), c2_(p.filter_c2_f) {
  std::array<double, 3> capacitance = {p.filter_c2_f, p.filter_c1_f, p.filter_c3_f + p.osc_input_f};
  for (int step = 0; step < 4; ++step) {
    for (int preset = 0; preset < 2; ++preset) {
      // Build the conductance matrix of vctrl, the C1 node and vtune
      double g = 1 / p.filter_r_ohm[step], g3 = 1 / p.filter_r3_ohm, gp = preset ? 1 / p.filter_rp_ohm : 0;
      Matrix conductance = {{{g + g3, -g, -g3}, {-g, g + gp, 0}, {-g3, 0, g3}}};

      // Diagonalise C^(-1/2) G C^(-1/2), which is symmetric with the same rates as C^(-1) G
      Matrix symmetric;
      for (int i = 0; i < 3; ++i)
        for (int j = 0; j < 3; ++j)
          symmetric[i][j] = conductance[i][j] / std::sqrt(capacitance[i] * capacitance[j]);
      std::array<double, 3> rate;
      Matrix q;
      symmetric_eigen(symmetric, rate, q);

      // Clear the charge-conserving mode's round-off so it integrates the current exactly
      double fastest = *std::max_element(rate.begin(), rate.end());
      for (double& value : rate)
        if (value < 1e-12 * fastest) value = 0;

      Modes& m = modes_[step * 2 + preset];
      m.rate = rate;
      for (int i = 0; i < 3; ++i) {
        for (int j = 0; j < 3; ++j) {
          m.to_mode[i][j] = q[j][i] * std::sqrt(capacitance[j]);
          m.drive[i][j] = q[j][i] / std::sqrt(capacitance[j]);
          m.from_mode[i][j] = q[i][j] / std::sqrt(capacitance[i]);
        }
      }
    }
  }
}

void LoopFilter::inject(double charge) { state_[0] += charge / c2_; }

void LoopFilter::set_state(double vctrl, double vzero, double vtune) { state_ = {vctrl, vzero, vtune}; }

void LoopFilter::advance(double seconds, double current, int step, bool preset) {
  if (seconds <= 0) return;
  const Modes& m = modes_[std::clamp(step, 0, 3) * 2 + (preset ? 1 : 0)];
  std::array<double, 3> source = {current, preset ? vp_ / rp_ : 0, 0};

  // Project onto the modes, advance each exactly, project back
  std::array<double, 3> mode{}, next{};
  for (int i = 0; i < 3; ++i) {
    double y = 0, w = 0;
    for (int j = 0; j < 3; ++j) {
      y += m.to_mode[i][j] * state_[j];
      w += m.drive[i][j] * source[j];
    }
    double rate = m.rate[i];
    if (rate > 0) {
      double decay = -std::expm1(-rate * seconds);
      mode[i] = y * (1 - decay) + w * decay / rate;
    } else {
      mode[i] = y + w * seconds;
    }
  }
  for (int i = 0; i < 3; ++i) {
    for (int j = 0; j < 3; ++j) next[i] += m.from_mode[i][j] * mode[j];
  }
  state_ = next;
}

std::complex<double> filter_impedance(const Parameters& p, int step, double omega) {
  std::complex<double> s(0, omega);
  double c3 = p.filter_c3_f + p.osc_input_f;
  std::complex<double> admittance = s * p.filter_c2_f + 1.0 / (p.filter_r_ohm[step] + 1.0 / (s * p.filter_c1_f)) +
                                    1.0 / (p.filter_r3_ohm + 1.0 / (s * c3));
  return (1.0 / admittance) / (1.0 + s * p.filter_r3_ohm * c3);
}

// Closed-loop response

LoopResponse closed_loop_response(const std::function<std::complex<double>(double)>& open_loop) {
  const double low = 1e3, high = 1e10, per_decade = 50;
  const double half_power = 1 / std::sqrt(2.0);
  auto magnitude = [&](double hz) {
    std::complex<double> gain = open_loop(2 * M_PI * hz);
    return std::abs(gain / (1.0 + gain));
  };

  // Sweep for the first point below half power and the largest point
  int points = static_cast<int>(std::log10(high / low) * per_decade) + 1;
  auto frequency = [&](int k) { return low * std::pow(10.0, k / per_decade); };
  int crossing = -1, peak = 0;
  double largest = -1;
  for (int k = 0; k < points; ++k) {
    double value = magnitude(frequency(k));
    if (!std::isfinite(value)) throw ModelError("closed-loop response is not finite at " + std::to_string(frequency(k)) + " Hz");
    if (value > largest) largest = value, peak = k;
    if (value < half_power) {
      crossing = k;
      break;
    }
  }
  if (crossing <= 0) throw ModelError("closed-loop response has no -3 dB point between 1 kHz and 10 GHz");

  // Refine the crossing by bisection on log frequency
  double below = std::log10(frequency(crossing - 1)), above = std::log10(frequency(crossing));
  for (int pass = 0; pass < 60; ++pass) {
    double middle = 0.5 * (below + above);
    (magnitude(std::pow(10.0, middle)) >= half_power ? below : above) = middle;
  }

  // Refine the peak by golden-section search between its neighbours
  double left = std::log10(frequency(std::max(peak - 1, 0))), right = std::log10(frequency(peak + 1));
  const double golden = 0.5 * (std::sqrt(5.0) - 1);
  for (int pass = 0; pass < 80; ++pass) {
    double a = right - golden * (right - left), b = left + golden * (right - left);
    if (magnitude(std::pow(10.0, a)) > magnitude(std::pow(10.0, b))) right = b;
    else left = a;
  }
  largest = std::max(largest, magnitude(std::pow(10.0, 0.5 * (left + right))));

  LoopResponse response;
  response.bandwidth_hz = std::pow(10.0, 0.5 * (below + above));
  response.peaking_db = 20 * std::log10(std::max(1.0, largest));
  return response;
}

LinearLoop linear_loop(const Parameters& p, int ratio, int band, int code, int step) {
  LinearLoop loop;
  loop.ratio = ratio, loop.band = band, loop.code = code, loop.step = step;
  double target = ratio * p.fref_hz;
  std::optional<double> volts = lock_voltage(p, band, target);
  if (!volts)
    throw ModelError("band " + std::to_string(band) + " cannot reach " + std::to_string(target / 1e6) + " MHz");
  loop.lock_voltage_v = *volts;
  loop.oscillator_gain_hz_per_v = oscillator_gain(p, band, *volts);
  loop.pump_current_a = 0.5 * (pump_up_current(p, code, step, *volts) + pump_down_current(p, code, step, *volts));
  if (!(loop.pump_current_a > 0) || !(loop.oscillator_gain_hz_per_v > 0))
    throw ModelError("pump current and oscillator gain must be positive at the lock point");
  auto response = [&](double current) {
    double gain = current * loop.oscillator_gain_hz_per_v / ratio;
    return closed_loop_response([&](double omega) {
      return gain * filter_impedance(p, step, omega) / std::complex<double>(0, omega);
    });
  };
  loop.pump_small_signal_a = pump_small_signal_current(p, code, step, *volts);
  if (!(loop.pump_small_signal_a > 0)) throw ModelError("the pump's small-signal gain near lock must be positive");
  loop.response = response(loop.pump_small_signal_a);
  loop.dc_response = response(loop.pump_current_a);
  return loop;
}

}  // namespace hualock
