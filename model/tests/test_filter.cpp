// Loop filter against its closed form

#include <cmath>
#include <vector>

#include "check.hpp"
#include "hualock/model.hpp"

using namespace hualock;

namespace {

// Step response to a current I from rest without preset, by partial fractions of N(s) / (s^2 P(s))
struct ClosedForm {
  double a0, a1, a2, tau1, tau3;
  double p[2];

  ClosedForm(const Parameters& parameters, int step) {
    double r = parameters.filter_r_ohm[step], c1 = parameters.filter_c1_f, c2 = parameters.filter_c2_f;
    double c3 = parameters.filter_c3_f + parameters.osc_input_f;
    tau1 = r * c1;
    tau3 = parameters.filter_r3_ohm * c3;
    a0 = c1 + c2 + c3;
    a1 = c2 * (tau1 + tau3) + c1 * tau3 + c3 * tau1;
    a2 = c2 * tau1 * tau3;
    double root = std::sqrt(a1 * a1 - 4 * a2 * a0);
    p[0] = (-a1 + root) / (2 * a2);
    p[1] = (-a1 - root) / (2 * a2);
  }

  double vctrl(double current, double t) const {
    double value = t / a0 + ((tau1 + tau3) * a0 - a1) / (a0 * a0);
    for (double pole : p)
      value += (1 + pole * tau1) * (1 + pole * tau3) * std::exp(pole * t) / (pole * pole * (a1 + 2 * a2 * pole));
    return current * value;
  }

  double vtune(double current, double t) const {
    double value = t / a0 + (tau1 * a0 - a1) / (a0 * a0);
    for (double pole : p) value += (1 + pole * tau1) * std::exp(pole * t) / (pole * pole * (a1 + 2 * a2 * pole));
    return current * value;
  }
};

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    check::say("usage: test_filter PARAMETERS");
    return 2;
  }
  Parameters parameters = load_parameters(argv[1]);
  const double current = 25e-6;

  for (int step : {0, 3}) {
    check::say("filter step response at gain step " + std::to_string(step) + " against its closed form");
    ClosedForm exact(parameters, step);
    for (double t : {0.1e-9, 1e-9, 10e-9, 100e-9, 1e-6}) {
      LoopFilter filter(parameters);
      filter.advance(t, current, step, false);
      check::near(filter.vctrl(), exact.vctrl(current, t), 1e-6, "vctrl at " + std::to_string(t * 1e9) + " ns, one step");
      check::near(filter.vtune(), exact.vtune(current, t), 1e-6, "vtune at " + std::to_string(t * 1e9) + " ns, one step");
    }

    // Step through in small pieces
    LoopFilter filter(parameters);
    for (int k = 0; k < 1000; ++k) filter.advance(1e-9, current, step, false);
    check::near(filter.vctrl(), exact.vctrl(current, 1e-6), 1e-6, "vctrl at 1 us in 1000 steps");
    check::near(filter.vtune(), exact.vtune(current, 1e-6), 1e-6, "vtune at 1 us in 1000 steps");
  }

  // Early response is the current into C2 alone
  check::say("filter start is the current into C2");
  LoopFilter early(parameters);
  early.advance(10e-12, current, 0, false);
  check::near(early.vctrl(), current * 10e-12 / parameters.filter_c2_f, 0.02, "vctrl after 10 ps");

  // Preset settles at VP, and with a test current at VP + I (R + Rp)
  check::say("filter preset to VP and the trim step I (R + Rp)");
  LoopFilter preset(parameters);
  preset.advance(20e-6, 0, 0, true);
  check::near(preset.vzero(), parameters.filter_vp_v, 1e-6, "C1 node under preset");
  check::near(preset.vtune(), parameters.filter_vp_v, 1e-6, "vtune under preset");
  preset.advance(20e-6, current, 0, true);
  double r = parameters.filter_r_ohm[0], rp = parameters.filter_rp_ohm, vp = parameters.filter_vp_v;
  check::near(preset.vctrl(), vp + current * (r + rp), 1e-6, "vctrl with the test current");
  check::near(preset.vzero(), vp + current * rp, 1e-6, "C1 node with the test current");
  check::near(preset.vtune(), vp + current * (r + rp), 1e-6, "vtune with the test current");

  // Charge is kept with the pump off and no preset
  check::say("filter keeps its charge with the pump off");
  LoopFilter held(parameters);
  held.set_state(0.7, 0.5, 0.6);
  held.advance(50e-6, 0, 1, false);
  double c1 = parameters.filter_c1_f, c2 = parameters.filter_c2_f, c3 = parameters.filter_c3_f + parameters.osc_input_f;
  double shared = (0.7 * c2 + 0.5 * c1 + 0.6 * c3) / (c1 + c2 + c3);
  check::near(held.vctrl(), shared, 1e-6, "vctrl after sharing");
  check::near(held.vzero(), shared, 1e-6, "C1 node after sharing");

  return check::finish("test_filter");
}
