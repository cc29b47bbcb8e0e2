// Closed-loop bandwidth and peaking against analytic loops

#include <cmath>
#include <complex>
#include <string>

#include "check.hpp"
#include "hualock/model.hpp"

using namespace hualock;

namespace {

// Second-order type-2 loop H = (2 z wn s + wn^2) / (s^2 + 2 z wn s + wn^2)
double analytic_bandwidth(double natural_hz, double damping) {
  double a = 1 + 2 * damping * damping;
  return natural_hz * std::sqrt(a + std::sqrt(a * a + 1));
}

double analytic_peaking_db(double damping) {
  double z2 = damping * damping;
  double x = (std::sqrt(1 + 8 * z2) - 1) / (4 * z2);
  double squared = (1 + 4 * z2 * x) / ((1 - x) * (1 - x) + 4 * z2 * x);
  return 10 * std::log10(squared);
}

LoopResponse second_order(double natural_hz, double damping) {
  double wn = 2 * M_PI * natural_hz;
  return closed_loop_response([&](double omega) {
    std::complex<double> s(0, omega);
    return (2 * damping * wn * s + wn * wn) / (s * s);
  });
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    check::say("usage: test_response PARAMETERS");
    return 2;
  }

  // Known second-order loops
  for (double damping : {0.5, 0.707, 1.2}) {
    for (double natural : {0.5e6, 1.3e6}) {
      check::say("second-order loop, natural frequency " + std::to_string(natural / 1e6) + " MHz, damping " +
                 std::to_string(damping));
      LoopResponse response = second_order(natural, damping);
      check::near(response.bandwidth_hz, analytic_bandwidth(natural, damping), 1e-6, "-3 dB frequency");
      check::near(response.peaking_db, analytic_peaking_db(damping), 1e-4, "peaking in dB");
    }
  }

  // A loop without a -3 dB point must fail
  check::say("a loop gain that never falls has no -3 dB point");
  bool thrown = false;
  try {
    closed_loop_response([](double) { return std::complex<double>(1e9, 0); });
  } catch (const ModelError&) {
    thrown = true;
  }
  check::that(thrown, "closed_loop_response throws");

  // The product's loop reduces to the second-order case when C2 and C3 vanish
  check::say("third-order loop with C2, R3 and C3 removed against the second-order formula");
  Parameters parameters = load_parameters(argv[1]);
  parameters.filter_c2_f = 1e-20;
  parameters.filter_c3_f = 1e-20;
  parameters.osc_input_f = 0;
  parameters.filter_r3_ohm = 1e-6;
  const int ratio = 9, band = 6, code = 9;
  LinearLoop loop = linear_loop(parameters, ratio, band, code, 0);
  for (bool dc : {true, false}) {
    double current = dc ? loop.pump_current_a : loop.pump_small_signal_a;
    const LoopResponse& response = dc ? loop.dc_response : loop.response;
    std::string name = dc ? " on the DC current" : " on the small-signal gain";
    double gain = current * loop.oscillator_gain_hz_per_v / ratio;
    double wn = std::sqrt(gain / parameters.filter_c1_f);
    double damping = gain * parameters.filter_r_ohm[0] / (2 * wn);
    check::near(response.bandwidth_hz, analytic_bandwidth(wn / (2 * M_PI), damping), 1e-4, "-3 dB frequency" + name);
    check::near(response.peaking_db, analytic_peaking_db(damping), 1e-3, "peaking in dB" + name);
  }
  check::that(std::fabs(loop.pump_small_signal_a / loop.pump_current_a - 1) > 0.05,
              "the typical tables' small-signal gain differs from the DC current by more than 5%");

  // Lock point of the hand-made tuning curve: band 6 runs 484 to 754 MHz straight over 0.3 to 0.9 V
  check::say("lock point of band 6 at N = 9");
  check::near(loop.lock_voltage_v, 0.3 + (562.5 - 484) / 450.0, 1e-9, "lock voltage");
  check::near(loop.oscillator_gain_hz_per_v, 450e6, 1e-9, "oscillator gain");

  return check::finish("test_response");
}
