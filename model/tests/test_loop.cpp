// Analog blocks and the loop with fixed controls

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <utility>

#include "check.hpp"
#include "hualock/model.hpp"
#include "stub_logic.hpp"

using namespace hualock;

namespace {

std::string nanoseconds(double seconds) {
  char text[32];
  std::snprintf(text, sizeof text, "%.0f ns", seconds * 1e9);
  return text;
}

std::unique_ptr<Logic> fixed(int ratio, int band, int code, int lock_rise = 1 << 30) {
  return std::make_unique<FixedLogic>(ratio, band, code, 0, 20, lock_rise, 1 << 30);
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    check::say("usage: test_loop PARAMETERS");
    return 2;
  }
  Parameters parameters = load_parameters(argv[1]);
  const double period = 1 / parameters.fref_hz;

  check::say("pump current for code, step and voltage");
  check::near(pump_up_current(parameters, 9, 0, 0.6), 12.57e-6 + 1.561e-6, 1e-12, "up at code 9, step 0");
  check::near(pump_up_current(parameters, 31, 0, 0.6), 48.511e-6, 1e-12, "up at code 31, step 0");
  check::near(pump_up_current(parameters, 16, 3, 0.6), 25.02e-6 * 3.850, 1e-12, "up at code 16, step 3");
  check::near(pump_down_current(parameters, 16, 0, 0.6), 25.22e-6, 1e-12, "down at code 16, step 0");
  check::near(pump_up_current(parameters, 0, 2, 0.6), 0, 0, "nothing at code 0", false);

  check::say("pump current held below the grid and stopped at the rails");
  check::near(pump_down_current(parameters, 16, 0, 0.05), pump_down_current(parameters, 16, 0, 0.3), 1e-12,
              "down held between 0 and 0.3 V");
  check::near(pump_down_current(parameters, 16, 3, -0.01), 0, 0, "no down current below 0 V", false);
  check::near(pump_up_current(parameters, 16, 0, parameters.vdd_v - 0.05), pump_up_current(parameters, 16, 0, 0.9),
              1e-12, "up held between 0.9 V and the supply");
  check::near(pump_up_current(parameters, 16, 3, parameters.vdd_v + 0.01), 0, 0, "no up current above the supply",
              false);

  check::say("charge per cycle beyond the DC currents, from the bench's tables");
  {
    // Tables equal to the ideal PFD's charge leave no excess. With 1 fC more in step 0 and 3 fC more in
    // step 3 at every offset, the excess is 1 and 3 fC at the bench's two currents, 2 fC half way between,
    // in proportion to the current below the first, and held past the last offset.
    Parameters q = parameters;
    const double vb = q.pump_charge_v;
    for (std::size_t k = 0; k < q.pump_charge_offset_s.size(); ++k) {
      q.pump_charge_low_c[k] = pump_ideal_charge(q, 16, 0, vb, q.pump_charge_offset_s[k]);
      q.pump_charge_high_c[k] = pump_ideal_charge(q, 16, 3, vb, q.pump_charge_offset_s[k]);
    }
    check::near(pump_excess_charge(q, 16, 0, vb, 37e-12), 0, 1e-21, "no excess for ideal tables in step 0", false);
    check::near(pump_excess_charge(q, 23, 3, 0.7, -37e-12), 0, 1e-21, "no excess for ideal tables at code 23, step 3",
                false);
    for (double& charge : q.pump_charge_low_c) charge += 1e-15;
    for (double& charge : q.pump_charge_high_c) charge += 3e-15;
    auto total = [&](int code, int step, double v) { return pump_up_current(q, code, step, v) + pump_down_current(q, code, step, v); };
    check::near(pump_excess_charge(q, 16, 0, vb, -37e-12), 1e-15, 1e-9, "1 fC at code 16, step 0");
    check::near(pump_excess_charge(q, 16, 3, vb, 37e-12), 3e-15, 1e-9, "3 fC at code 16, step 3");
    double middle = 0.5 * (total(16, 0, vb) + total(16, 3, vb));
    int code = 0;
    double best = 1;
    for (int c = 1; c < 32; ++c)
      for (int step = 0; step < 4; ++step) {
        double share = (total(c, step, vb) - middle) / middle;
        if (std::fabs(share) < std::fabs(best)) best = share, code = c * 4 + step;
      }
    double at = total(code / 4, code % 4, vb);
    double expected = 1e-15 + 2e-15 * (at - total(16, 0, vb)) / (total(16, 3, vb) - total(16, 0, vb));
    check::that(expected > 1.6e-15 && expected < 2.4e-15, "a code and step near half way between the bench's currents");
    check::near(pump_excess_charge(q, code / 4, code % 4, vb, q.pump_charge_offset_s[4]), expected, 1e-9,
                "linear in the current between them");
    check::near(pump_excess_charge(q, 8, 0, 0.7, 50e-12), 1e-15 * total(8, 0, 0.7) / total(16, 0, vb), 1e-9,
                "in proportion to the current at code 8, step 0");
    check::near(pump_excess_charge(q, 16, 0, vb, 5e-9), 1e-15, 1e-9, "held past the last offset");
    check::near(pump_ideal_charge(q, 16, 0, vb, 100e-12 - q.pfd_skew_s),
                pump_up_current(q, 16, 0, vb) * (q.pfd_reset_s + 100e-12) - pump_down_current(q, 16, 0, vb) * q.pfd_reset_s,
                1e-9, "ideal charge of a 100 ps reference lead at the flip-flops");
    check::near(pump_ideal_charge(q, 16, 0, vb, -100e-12 - q.pfd_skew_s),
                pump_up_current(q, 16, 0, vb) * q.pfd_reset_s - pump_down_current(q, 16, 0, vb) * (q.pfd_reset_s + 100e-12),
                1e-9, "ideal charge of a 100 ps feedback lead at the flip-flops");
    // Tables twice as steep as the DC current give an excess of the offset's own sign
    Parameters steep = parameters;
    for (std::size_t k = 0; k < steep.pump_charge_offset_s.size(); ++k) {
      steep.pump_charge_low_c[k] = 2 * pump_ideal_charge(steep, 16, 0, vb, steep.pump_charge_offset_s[k]);
      steep.pump_charge_high_c[k] = 2 * pump_ideal_charge(steep, 16, 3, vb, steep.pump_charge_offset_s[k]);
    }
    check::that(pump_excess_charge(steep, 16, 0, vb, 60e-12) > 0 && pump_excess_charge(steep, 16, 0, vb, -60e-12) < 0,
                "a steeper table adds charge of the offset's sign");
  }

  check::say("tuning curve interpolation, held outside the grid");
  check::near(oscillator_frequency(parameters, 6, 0.35), 506.5e6, 1e-12, "band 6 at 0.35 V");
  check::near(oscillator_frequency(parameters, 6, 0.2), 461.5e6, 1e-12, "band 6 at 0.2 V, between 0.1 and 0.3 V");
  check::near(oscillator_frequency(parameters, 6, 1.0), 776.5e6, 1e-12, "band 6 at 1.0 V, between 0.9 and 1.1 V");
  check::near(oscillator_frequency(parameters, 6, 0.05), 439e6, 1e-12, "band 6 below the grid");
  check::near(oscillator_frequency(parameters, 6, 1.15), 799e6, 1e-12, "band 6 above the grid");
  check::near(oscillator_gain(parameters, 0, 0.45), 288e6, 1e-9, "band 0 gain");
  check::that(!lock_voltage(parameters, 0, 562.5e6), "band 0 cannot reach 562.5 MHz");

  check::say("divider select bits");
  check::that(divider_ratio(0b0101) == 6 && divider_ratio(0b0111) == 7 && divider_ratio(0b0000) == 8 &&
                  divider_ratio(0b0010) == 9,
              "N = 6, 7, 8, 9 from p2 p1 p0 ext = 0101, 0111, 0000, 0010");
  bool thrown = false;
  try {
    divider_ratio(0b1001);
  } catch (const ModelError&) {
    thrown = true;
  }
  check::that(thrown, "p2 with ext is refused");
  check::that(control_word(Mode::fixed_high, 9) == 0x0e && control_word(Mode::automatic, 6, true) == 0x10,
              "CTRL words for fixed high at N = 9 and a restart at N = 6");

  // Ring start from bias_en, with the bias ahead and behind
  check::say("the ring starts at the later of its own start and the bias's from bias_en");
  for (auto [bias, ring] : {std::pair{40e-9, 250e-9}, std::pair{300e-9, 100e-9}}) {
    Parameters timed = parameters;
    timed.bias_start_s = bias;
    timed.ring_start_s = ring;
    double ready = std::max(bias, ring);
    std::string name = "bias " + nanoseconds(bias) + ", ring " + nanoseconds(ring) + ": ";
    Loop start(timed, fixed(9, 6, 9));
    start.set_reset(false);
    start.run_until(ready - 1e-9);
    check::that(start.oscillator_hz() == 0, name + "ring off 1 ns before " + nanoseconds(ready));
    start.run_until(ready + 1e-9);
    check::that(start.oscillator_hz() > 0, name + "ring running 1 ns after");

    // Wake after a power-down is the same start
    start.run_until(2e-6);
    start.set_reset(true);
    check::that(start.oscillator_hz() == 0, name + "ring off with bias_en low");
    start.run_until(3e-6);
    start.set_reset(false);
    start.run_until(3e-6 + ready - 1e-9);
    check::that(start.oscillator_hz() == 0, name + "ring still off 1 ns before the start after wake");
    start.run_until(3e-6 + ready + 1e-9);
    check::that(start.oscillator_hz() > 0, name + "ring running 1 ns after it");
  }

  // Closed loop at N = 9, band 6, code 9 from preset
  check::say("loop with fixed controls locks at N = 9 from preset");
  Loop loop(parameters, fixed(9, 6, 9));
  loop.start(9);
  loop.run_until(6e-6);
  std::uint64_t before = loop.oscillator_cycles();
  loop.run_until(6e-6 + 160 * period);
  double frequency = (loop.oscillator_cycles() - before) / (160 * period);
  check::near(frequency, 562.5e6, 1e-3, "ring frequency over 160 reference cycles");
  check::near(loop.vtune(), 0.3 + (562.5 - 484) / 450.0, 2e-3, "vtune at the lock point");
  // The loop settles where the measured charge per cycle crosses zero, not at zero offset
  // (code 9 in step 0 lies below the bench's first current, where the excess scales with the current, so
  // the balance is that of the step 0 table)
  double balance = 0;
  for (std::size_t k = 0; k + 1 < parameters.pump_charge_low_c.size(); ++k) {
    double a = parameters.pump_charge_low_c[k], b = parameters.pump_charge_low_c[k + 1];
    if (a <= 0 && b > 0)
      balance = parameters.pump_charge_offset_s[k] +
                (parameters.pump_charge_offset_s[k + 1] - parameters.pump_charge_offset_s[k]) * -a / (b - a);
  }
  check::that(balance > 20e-12 && balance < 40e-12, "the typical table balances between 20 and 40 ps");
  check::near(loop.phase_error(), balance, 3e-12, "static phase error in s", false);

  // A reference lead shows as late feedback and raises early
  check::say("30 degree reference lead gives a positive error and early");
  std::vector<std::pair<double, double>> errors;
  loop.on_phase_error([&](double reference, double error) { errors.emplace_back(reference, error); });
  loop.run_until(loop.next_reference_edge() + 1e-9);
  double static_error = loop.phase_error();
  loop.step_reference_phase(30);
  double stepped = loop.next_reference_edge();
  loop.run_until(stepped + 2.5e-9);
  check::that(!errors.empty() && std::fabs(errors.back().first - stepped) < 1e-15, "error paired with the stepped edge");
  if (!errors.empty()) check::near(errors.back().second - static_error, period / 12, 1e-3, "first error after the step");
  check::that(loop.early() && !loop.late(), "early high, late low");
  loop.run_until(stepped + 5e-6);
  check::near(loop.phase_error(), balance, 3e-12, "error after 5 us in s", false);

  check::say("30 degree reference lag gives a negative error and late");
  loop.run_until(loop.next_reference_edge() + 1e-9);
  static_error = loop.phase_error();
  loop.step_reference_phase(-30);
  stepped = loop.next_reference_edge();
  loop.run_until(stepped + 2.5e-9);
  check::that(!errors.empty() && std::fabs(errors.back().first - stepped) < 1e-15, "error paired with the stepped edge");
  if (!errors.empty()) check::near(errors.back().second - static_error, -period / 12, 1e-3, "first error after the step");
  check::that(loop.late() && !loop.early(), "late high, early low");

  // Miss with the ring running free at exactly N times the reference, so fb keeps its offset
  check::say("miss rises one measured delay after a missing reference edge while lock is high");
  Parameters free_running = parameters;
  scale_oscillator(free_running, 9 * parameters.fref_hz / oscillator_frequency(parameters, 6, parameters.filter_vp_v));
  Loop open(free_running, std::make_unique<FixedLogic>(9, 6, 0, 0, 200, 100, 1 << 30));
  open.start(9);
  open.run_until(4e-6);
  open.run_until(open.next_reference_edge() + 0.5e-9);
  double last = open.next_reference_edge() - period;
  open.run_until(last + period * 0.9);
  double offset = open.phase_error();
  open.stop_reference();
  double expected = last + period + offset + parameters.pfd_skew_s + parameters.pfd_miss_s;
  open.run_until(expected - 0.5e-9);
  check::that(!open.miss(), "miss low 0.5 ns before");
  while (!open.miss() && open.time() < expected + 1e-9) open.run_for(1e-12);
  check::near(open.time(), expected, 1.5e-12, "miss rise time in s", false);

  // A reference that returns 1 ns ahead of fb after a dropout
  check::say("the PFD's clear over a dropout pairs the returning edges the short way");
  for (bool clear : {true, false}) {
    auto logic = std::make_unique<FixedLogic>(9, 6, 0, 0, 200, 100, 1 << 30);
    FixedLogic* control = logic.get();
    Loop dropout(free_running, std::move(logic));
    dropout.start(9);
    dropout.run_until(4e-6);
    dropout.run_until(dropout.next_reference_edge() + 0.5e-9);
    double before_stop = dropout.phase_error();
    dropout.stop_reference();
    control->lost = clear;
    dropout.run_until(dropout.time() + 1e-6);
    std::vector<double> returned;
    dropout.on_phase_error([&](double, double error) { returned.push_back(error); });
    dropout.start_reference((before_stop - 1e-9) / period * 360);
    dropout.run_until(dropout.first_edge_after_restart() + 0.5 * period);
    control->lost = false;
    dropout.run_until(dropout.time() + 3 * period);
    double expected = clear ? 1e-9 : 1e-9 - period;
    check::that(!returned.empty(), clear ? "edges paired after the release" : "edges paired without a clear");
    if (!returned.empty())
      check::near(returned.back(), expected, 2e-12, clear ? "error with the clear in s" : "error with no clear in s",
                  false);
  }

  return check::finish("test_loop");
}
