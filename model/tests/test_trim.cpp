// Gain trim through the Verilated logic

#include <cmath>
#include <cstdio>
#include <exception>

#include "check.hpp"
#include "hualock/model.hpp"
#include "rtl_constants.hpp"

using namespace hualock;

namespace {

constexpr double reference_cycles = 64;

struct Case {
  int ratio;
  bool half;      // fine pair at half the fixed code
  double ideal;   // code that the exact count difference gives before rounding
};

// Code loaded while the test current was on last
int fine_code(const Loop& loop) {
  int code = -1;
  for (const OutputChange& change : loop.output_changes())
    if (change.outputs.test) code = change.outputs.code;
  return code;
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    check::say("usage: test_trim PARAMETERS");
    return 2;
  }

  // Read the constants the logic is built with
  rtl_constants::Trim trim;
  try {
    trim = rtl_constants::read_trim({std::filesystem::current_path(), std::filesystem::path(argv[0]).parent_path()});
  } catch (const std::exception& error) {
    check::say(std::string("test_trim: ") + error.what());
    return 2;
  }
  char line[240];
  std::snprintf(line, sizeof line, "trim constants from %s: K %.4f (%d sixteenths), fixed code %d, coarse limit %d",
                trim.file.c_str(), trim.k(), trim.k_sixteenths, trim.fixed_code, trim.coarse_limit);
  check::say(line);

  // Flatten and scale the pump
  // The fixed code's step is set to half the tuning grid above VP, because the straight tuning curves end
  // at the top of the grid and the pump in the parameter file need not suit the fixed code.
  Parameters base = load_parameters(argv[1]);
  for (double& current : base.pump_up_a) current = base.pump_bit_a[4];
  for (double& current : base.pump_down_a) current = base.pump_bit_a[4];
  const double vp = base.filter_vp_v, resistance = base.filter_r_ohm[0] + base.filter_rp_ohm;
  const double room = base.osc_vtune_v.back() - vp;
  const double scale = 0.5 * room / (pump_up_current(base, trim.fixed_code, 0, 0.6) * resistance);
  for (double& current : base.pump_bit_a) current *= scale;

  // Ideal codes near a rounding point, at both fine codes
  const Case cases[] = {{9, false, 20.25}, {9, false, 20.75}, {9, true, 9.25}, {9, true, 9.75}, {6, false, 13.3}};
  for (const Case& c : cases) {
    int fine = c.half ? trim.half_code() : trim.fixed_code;
    double coarse = trim.k() * c.ratio / c.ideal;
    double difference = trim.k() * c.ratio * fine / (trim.fixed_code * c.ideal);

    // Straight tuning curves whose gain gives the ideal code
    double current = pump_up_current(base, fine, 0, 0.6);
    double gain = difference * base.fref_hz / (reference_cycles * current * resistance);
    double target = (16.0 * c.ratio - 2) / 16 * base.fref_hz;
    Parameters parameters = base;
    for (int band = 0; band < 8; ++band) {
      double at_vp = 0.97 * target * std::pow(1.1, band - 5);
      for (std::size_t k = 0; k < parameters.osc_vtune_v.size(); ++k)
        parameters.osc_band_hz[band][k] = at_vp + gain * (parameters.osc_vtune_v[k] - vp);
    }

    std::snprintf(line, sizeof line,
                  "trim at N = %d, fine code %d, oscillator gain %.1f MHz/V, four coarse differences %.1f, "
                  "ideal code %.2f",
                  c.ratio, fine, gain / 1e6, coarse, c.ideal);
    check::say(line);

    // Keep the case clear of the coarse limit, which the counts can miss by a few
    bool clear = std::fabs(coarse - trim.coarse_limit) >= 0.1 * trim.coarse_limit;
    check::that(c.half == (coarse >= trim.coarse_limit) && clear,
                "case is on its side of the coarse limit by 10% or more");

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
    check::that(fine_code(loop) == fine, "fine pair at code " + std::to_string(fine_code(loop)));
    check::near(measured, difference, 2.5, "count difference", false);
    double exact = measured > 0 ? trim.k() * c.ratio * fine / (trim.fixed_code * measured) : -1;
    int rounded = static_cast<int>(std::floor(exact + 0.5));
    check::that(code == rounded, "code " + std::to_string(code) + " is the rounded formula of the measured difference (" +
                                     std::to_string(rounded) + ")");
    check::that(code == static_cast<int>(std::lround(c.ideal)), "code rounds the ideal code to " +
                                                                    std::to_string(std::lround(c.ideal)));
    check::that(loop.extrapolated_trim_s() == 0, "test step stays on the tuning grid");
  }

  // Flag a tuning grid that ends below the test step's voltage
  {
    const Case c = cases[0];
    double current = pump_up_current(base, trim.fixed_code, 0, 0.6);
    double difference = trim.k() * c.ratio / c.ideal;
    double gain = difference * base.fref_hz / (reference_cycles * current * resistance);
    double target = (16.0 * c.ratio - 2) / 16 * base.fref_hz;
    double top = vp + 0.25 * room;
    Parameters parameters = base;
    for (std::size_t k = 0; k < parameters.osc_vtune_v.size(); ++k)
      parameters.osc_vtune_v[k] = base.osc_vtune_v.front() + (top - base.osc_vtune_v.front()) * k /
                                                                  (parameters.osc_vtune_v.size() - 1);
    for (int band = 0; band < 8; ++band)
      for (std::size_t k = 0; k < parameters.osc_vtune_v.size(); ++k)
        parameters.osc_band_hz[band][k] = 0.97 * target * std::pow(1.1, band - 5) + gain * (parameters.osc_vtune_v[k] - vp);
    check::say("trim with the tuning grid ending at " + std::to_string(top) + " V, half way to the test step");
    Loop loop(parameters, make_rtl_logic());
    loop.start(c.ratio);
    loop.run_until(7e-6);
    check::that(loop.extrapolated_trim_s() > 100e-9, "test step off the grid for " +
                                                        std::to_string(loop.extrapolated_trim_s() * 1e9) + " ns");
    check::that(loop.extrapolated_s() >= loop.extrapolated_trim_s(), "trim's share within the whole");
  }
  return check::finish("test_trim");
}
