// Gain trim through the Verilated logic

#include <cmath>

#include "check.hpp"
#include "hualock/model.hpp"

using namespace hualock;

namespace {

// Trim constants of the logic
constexpr double trim_k = 211.5;
constexpr int fixed_code = 16;
constexpr double reference_cycles = 64;

struct Case {
  int ratio;
  int fine_code;
  double ideal;   // code that the exact count difference gives before rounding
};

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    check::say("usage: test_trim PARAMETERS");
    return 2;
  }
  Parameters base = load_parameters(argv[1]);
  for (double& current : base.pump_up_a) current = base.pump_bit_a[4];
  for (double& current : base.pump_down_a) current = base.pump_bit_a[4];
  const double vp = base.filter_vp_v, resistance = base.filter_r_ohm[0] + base.filter_rp_ohm;

  // Ideal codes a quarter below and above the rounding point, at both fine codes
  const Case cases[] = {{9, 16, 14.25}, {9, 16, 14.75}, {9, 8, 9.25}, {9, 8, 9.75}, {6, 16, 12.3}};
  for (const Case& c : cases) {
    // Straight tuning curves whose gain gives the ideal code
    double difference = trim_k * c.ratio * c.fine_code / (fixed_code * c.ideal);
    double current = pump_up_current(base, c.fine_code, 0, 0.6);
    double gain = difference * base.fref_hz / (reference_cycles * current * resistance);
    double target = (16.0 * c.ratio - 2) / 16 * base.fref_hz;
    Parameters parameters = base;
    for (int band = 0; band < 8; ++band) {
      double at_vp = 0.97 * target * std::pow(1.1, band - 5);
      for (std::size_t k = 0; k < parameters.osc_vtune_v.size(); ++k)
        parameters.osc_band_hz[band][k] = at_vp + gain * (parameters.osc_vtune_v[k] - vp);
    }

    char title[160];
    std::snprintf(title, sizeof title, "trim at N = %d, fine code %d, oscillator gain %.1f MHz/V, ideal code %.2f",
                  c.ratio, c.fine_code, gain / 1e6, c.ideal);
    check::say(title);

    // Run the calibration
    Loop loop(parameters, make_rtl_logic());
    loop.start(c.ratio);
    loop.run_until(7e-6);
    unsigned status = loop.read_register(STATUS);
    int measured = static_cast<int>(loop.read_register(TRIMDIFF));
    int code = loop.code();

    // Compare with the formula
    check::that((status & 4) && !(status & 8), "cal_done high and cal_fail low");
    check::that(loop.band() == 5, "band 5 kept (" + std::to_string(loop.band()) + ")");
    check::near(measured, difference, 2.5, "count difference", false);
    int rounded = static_cast<int>(std::floor(trim_k * c.ratio * c.fine_code / (fixed_code * measured) + 0.5));
    check::that(code == rounded, "code " + std::to_string(code) + " is the rounded formula of the measured difference (" +
                                     std::to_string(rounded) + ")");
    check::that(code == static_cast<int>(std::lround(c.ideal)), "code rounds the ideal code to " +
                                                                    std::to_string(std::lround(c.ideal)));
  }
  return check::finish("test_trim");
}
