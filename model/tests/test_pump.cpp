// Pump charge per cycle and its small-signal gain

#include <cmath>
#include <functional>
#include <string>
#include <vector>

#include "check.hpp"
#include "hualock/model.hpp"

using namespace hualock;

namespace {

// Offsets from first in equal steps
std::vector<double> offsets(double first, double spacing, int count) {
  std::vector<double> grid;
  for (int k = 0; k < count; ++k) grid.push_back(first + spacing * k);
  return grid;
}

// Equal up and down curves, so that the ideal PFD's charge is the DC current times the phase offset at the flip-flops
Parameters balanced(const Parameters& parameters) {
  Parameters q = parameters;
  q.pump_down_a = q.pump_up_a;
  return q;
}

// Tables of factor times the ideal charge at each offset, at the bench's code and voltage
Parameters with_table(const Parameters& parameters, const std::vector<double>& grid, double factor) {
  Parameters q = parameters;
  q.pump_charge_offset_s = grid;
  q.pump_charge_low_c.clear();
  q.pump_charge_high_c.clear();
  for (double offset : grid) {
    q.pump_charge_low_c.push_back(factor * pump_ideal_charge(q, 16, 0, q.pump_charge_v, offset));
    q.pump_charge_high_c.push_back(factor * pump_ideal_charge(q, 16, 3, q.pump_charge_v, offset));
  }
  return q;
}

void expect_model_error(const std::function<void()>& run, const std::string& what, const std::string& fragment) {
  std::string message;
  try {
    run();
  } catch (const ModelError& error) {
    message = error.what();
  }
  check::that(!message.empty() && message.find(fragment) != std::string::npos,
              what + " is refused naming `" + fragment + "` (" + (message.empty() ? "no error" : message) + ")");
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    check::say("usage: test_pump PARAMETERS");
    return 2;
  }
  const Parameters typical = load_parameters(argv[1]);
  const Parameters base = balanced(typical);
  const double vb = base.pump_charge_v, skew = base.pfd_skew_s;
  const double current = pump_up_current(base, 16, 0, vb);

  // Tables at a fine and a coarse offset step
  const std::vector<double> fine = offsets(-100e-12, 20e-12, 11), coarse = offsets(-180e-12, 45e-12, 9);

  check::say("excess charge of an 11-point table over +-100 ps, held beyond its ends");
  {
    // Tables of 1.5 times the ideal charge leave an excess of half the DC current times the phase offset
    Parameters q = with_table(base, fine, 1.5);
    check::near(pump_excess_charge(q, 16, 0, vb, 37e-12), 0.5 * current * (37e-12 + skew), 1e-9,
                "half the DC current times the phase offset at 37 ps");
    check::near(pump_excess_charge(q, 16, 0, vb, -63e-12), 0.5 * current * (-63e-12 + skew), 1e-9,
                "and at -63 ps");
    check::near(pump_excess_charge(q, 16, 0, vb, 5e-9), 0.5 * current * (100e-12 + skew), 1e-9,
                "5 ns holds the value at +100 ps");
    check::near(pump_excess_charge(q, 16, 0, vb, -5e-9), 0.5 * current * (-100e-12 + skew), 1e-9,
                "-5 ns holds the value at -100 ps");
    check::near(pump_excess_charge(q, 16, 3, vb, 0.4e-9), pump_excess_charge(q, 16, 3, vb, 100e-12), 1e-12,
                "400 ps in step 3 holds the value at +100 ps");
    check::near(pump_charge_per_cycle(q, 16, 0, vb, 1e-9) - pump_charge_per_cycle(q, 16, 0, vb, 0.5e-9),
                current * 0.5e-9, 1e-9, "beyond the table the charge grows by the DC current alone");
    double at_code_8 = pump_up_current(q, 8, 0, vb) / current;
    check::near(pump_excess_charge(q, 8, 0, vb, 3e-9), at_code_8 * 0.5 * current * (100e-12 + skew), 1e-9,
                "held and in proportion to the current at code 8");
  }

  check::say("small-signal gain of tables 1.5 times as steep as the DC current");
  for (const auto& grid : {fine, coarse}) {
    std::string name = std::to_string(grid.size()) + "-point table";
    Parameters q = with_table(base, grid, 1.5);
    check::near(pump_small_signal_current(q, 16, 0, vb), 1.5 * current, 1e-9, name + ", code 16, step 0");
    check::near(pump_small_signal_current(q, 16, 3, vb), 1.5 * pump_up_current(q, 16, 3, vb), 1e-9,
                name + ", code 16, step 3");
    check::near(pump_small_signal_current(q, 23, 3, 0.6), 1.5 * pump_up_current(q, 23, 3, 0.6), 1e-9,
                name + ", code 23, step 3");
    check::near(pump_small_signal_current(q, 9, 0, 0.7), 1.5 * pump_up_current(q, 9, 0, 0.7), 1e-9,
                name + ", code 9, step 0");
    Parameters ideal = with_table(base, grid, 1.0);
    check::near(pump_small_signal_current(ideal, 16, 0, vb), current, 1e-9, name + " of the ideal charge, step 0");
  }

  check::say("bandwidth rows on the small-signal gain, DC figures on the DC current");
  for (const auto& grid : {fine, coarse}) {
    // The same loop with 1.5 times the current and tables of its own ideal charge
    Parameters steep = with_table(base, grid, 1.5);
    Parameters scaled = base;
    for (double& bit : scaled.pump_bit_a) bit *= 1.5;
    scaled = with_table(scaled, grid, 1.0);
    Parameters plain = with_table(base, grid, 1.0);
    for (int step : {0, 3}) {
      std::string name = std::to_string(grid.size()) + "-point table, step " + std::to_string(step);
      LinearLoop loop = linear_loop(steep, 9, 6, 12, step);
      LinearLoop stronger = linear_loop(scaled, 9, 6, 12, step);
      LinearLoop unscaled = linear_loop(plain, 9, 6, 12, step);
      check::near(loop.response.bandwidth_hz, stronger.dc_response.bandwidth_hz, 1e-7,
                  name + ": bandwidth equals the loop with 1.5 times the current");
      check::near(loop.response.peaking_db, stronger.dc_response.peaking_db, 1e-6, name + ": and its peaking");
      check::near(loop.dc_response.bandwidth_hz, unscaled.dc_response.bandwidth_hz, 1e-9,
                  name + ": DC bandwidth equals the unscaled loop");
      check::near(loop.dc_response.peaking_db, unscaled.dc_response.peaking_db, 1e-9, name + ": and its peaking");
      check::near(loop.pump_small_signal_a / loop.pump_current_a, 1.5, 1e-9, name + ": gain over DC current");
      check::that(loop.response.bandwidth_hz > 1.2 * loop.dc_response.bandwidth_hz,
                  name + ": the two bandwidths differ by more than 20%");
    }
  }

  check::say("the fit takes the table's points within 100 ps of the balance, by least squares");
  {
    // Offsets every 20 ps from the balance (at minus the skew) out to 120 ps, charges 1.5 I x + b x^3. Over
    // x = -100 to +100 ps the fitted slope of x^3 is sum x^4 / sum x^2 = 7120 ps^2, so b adds 0.5 I there,
    // against 0.028 I for a difference over 10 ps either side. The points at 120 ps are far off the line and
    // must be left out.
    Parameters q = base;
    q.pump_charge_offset_s = offsets(-skew - 120e-12, 20e-12, 13);
    q.pump_charge_low_c.clear();
    q.pump_charge_high_c.clear();
    const double cubic = 0.5 * current / 7120e-24;
    const double high_current = pump_up_current(q, 16, 3, vb);
    for (double offset : q.pump_charge_offset_s) {
      double x = offset + skew, far = std::fabs(x) > 110e-12 ? 4 : 1;
      q.pump_charge_low_c.push_back(far * (1.5 * current * x + cubic * x * x * x));
      q.pump_charge_high_c.push_back(far * (1.5 * high_current * x + cubic * high_current / current * x * x * x));
    }
    check::near(pump_small_signal_current(q, 16, 0, vb), 2.0 * current, 1e-6, "step 0 slope of 2.0 times the current");
    check::near(pump_small_signal_current(q, 16, 3, vb), 2.0 * high_current, 1e-6, "step 3 slope likewise");
  }

  check::say("three points within 100 ps are enough, two are not");
  {
    Parameters three = with_table(base, offsets(-skew - 360e-12, 90e-12, 9), 1.5);
    check::near(pump_small_signal_current(three, 16, 0, vb), 1.5 * current, 1e-9, "90 ps spacing, three points");
    Parameters two = with_table(base, offsets(-skew - 385e-12, 110e-12, 8), 1.5);
    expect_model_error([&] { pump_small_signal_current(two, 16, 0, vb); }, "110 ps spacing straddling the balance",
                       "2 offsets within 100.0 ps");
    Parameters one = with_table(base, offsets(-skew - 440e-12, 110e-12, 9), 1.5);
    expect_model_error([&] { pump_small_signal_current(one, 16, 0, vb); }, "110 ps spacing on the balance",
                       "1 offsets within 100.0 ps");
    expect_model_error([&] { linear_loop(one, 9, 6, 12, 0); }, "the linear loop on that table", "fewer than 3");
  }

  check::say("garbled charge tables are refused");
  {
    Parameters q = with_table(base, fine, 1.5);
    Parameters shorter = q;
    shorter.pump_charge_high_c.pop_back();
    expect_model_error([&] { pump_small_signal_current(shorter, 16, 0, vb); }, "one charge fewer in step 3",
                       "11 offsets, 11 step 0 charges and 10 step 3 charges");
    expect_model_error([&] { pump_excess_charge(shorter, 16, 0, vb, 0); }, "the same for the excess charge",
                       "10 step 3 charges");
    Parameters longer = q;
    longer.pump_charge_low_c.push_back(0);
    expect_model_error([&] { pump_small_signal_current(longer, 16, 0, vb); }, "one charge more in step 0",
                       "12 step 0 charges");
    Parameters swapped = q;
    std::swap(swapped.pump_charge_offset_s[3], swapped.pump_charge_offset_s[4]);
    expect_model_error([&] { pump_small_signal_current(swapped, 16, 0, vb); }, "two offsets swapped", "do not increase");
    Parameters repeated = q;
    repeated.pump_charge_offset_s[6] = repeated.pump_charge_offset_s[5];
    expect_model_error([&] { pump_excess_charge(repeated, 16, 0, vb, 0); }, "an offset repeated", "do not increase");
    Parameters four = with_table(base, offsets(-60e-12, 40e-12, 4), 1.5);
    expect_model_error([&] { pump_small_signal_current(four, 16, 0, vb); }, "a table of four points", "fewer than 5");
  }

  return check::finish("test_pump");
}
