// Analog blocks and the loop with fixed controls

#include <cmath>

#include "check.hpp"
#include "hualock/model.hpp"
#include "stub_logic.hpp"

using namespace hualock;

namespace {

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

  check::say("tuning curve interpolation, held outside the grid");
  check::near(oscillator_frequency(parameters, 6, 0.35), 506.5e6, 1e-12, "band 6 at 0.35 V");
  check::near(oscillator_frequency(parameters, 6, 0.1), 484e6, 1e-12, "band 6 below the grid");
  check::near(oscillator_frequency(parameters, 6, 1.1), 754e6, 1e-12, "band 6 above the grid");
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
  check::near(loop.phase_error(), 0, 20e-12, "static phase error in s", false);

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
  check::near(loop.phase_error(), 0, 20e-12, "error after 5 us in s", false);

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

  return check::finish("test_loop");
}
