// Loop scenarios and their measurements

#include <ctime>
#include <sstream>

#include "hualock/model.hpp"

namespace hualock {

namespace {

std::string microseconds(double seconds) {
  std::ostringstream text;
  text.precision(4);
  text << seconds * 1e6 << " us";
  return text.str();
}

}  // namespace

std::optional<double> final_lock_time(const std::vector<LockEdge>& edges, double from, double end, double hold_s,
                                      std::string* why) {
  auto fail = [&](const std::string& message) -> std::optional<double> {
    if (why) *why = message;
    return std::nullopt;
  };

  // Find the last edge inside the run and the last rising edge after from
  const LockEdge* last = nullptr;
  const LockEdge* rise = nullptr;
  for (const LockEdge& edge : edges) {
    if (edge.time > end) break;
    last = &edge;
    if (edge.level && edge.time >= from) rise = &edge;
  }
  if (!rise) return fail("lock never rose after " + microseconds(from));
  if (!last->level)
    return fail("lock fell at " + microseconds(last->time) + " after rising at " + microseconds(rise->time) +
                " and was low at the end of the run");
  if (end - rise->time < hold_s)
    return fail("lock rose at " + microseconds(rise->time) + " and was held only " +
                microseconds(end - rise->time) + " before the end of the run");
  return rise->time;
}

std::optional<Worst> worst_of(const std::vector<std::optional<double>>& values) {
  if (values.empty()) return std::nullopt;
  Worst worst{0, 0};
  for (std::size_t k = 0; k < values.size(); ++k) {
    if (!values[k]) return std::nullopt;
    if (k == 0 || *values[k] > worst.value) worst = {*values[k], k};
  }
  return worst;
}

double cpu_seconds() {
  timespec now{};
  if (clock_gettime(CLOCK_PROCESS_CPUTIME_ID, &now) != 0) throw ModelError("cannot read the process CPU time");
  return now.tv_sec + 1e-9 * now.tv_nsec;
}

ColdStartCase cold_start_case(const Parameters& parameters, const LogicFactory& logic, int ratio, double phase_deg,
                              double run_s) {
  ColdStartCase result;
  result.ratio = ratio;
  result.phase_deg = phase_deg;

  // Release reset at time 0 and run
  LoopSettings settings;
  settings.reference_phase_deg = phase_deg;
  Loop loop(parameters, logic(), settings);
  loop.start(ratio);
  loop.run_until(run_s);

  // Time the last rising edge of lock
  result.lock_time_s = final_lock_time(loop.lock_edges(), 0, run_s, 2e-6, &result.failure);
  result.band = loop.band();
  result.code = loop.code();
  result.trim_difference = static_cast<int>(loop.read_register(TRIMDIFF));
  result.extrapolated_trim_s = loop.extrapolated_trim_s();
  if (!result.lock_time_s) {
    // say what calibration left behind
    unsigned status = loop.read_register(STATUS);
    result.failure += std::string(" (cal_done ") + (status >> 2 & 1 ? "1" : "0") + ", cal_fail " +
                      (status >> 3 & 1 ? "1" : "0") + ", band " + std::to_string(result.band) + ")";
  }
  return result;
}

RelockCase relock_case(const Parameters& parameters, const LogicFactory& logic, int ratio, double phase_deg,
                       double dropout_s) {
  RelockCase result;
  result.ratio = ratio;
  result.phase_deg = phase_deg;

  // Lock from a cold start
  Loop loop(parameters, logic());
  loop.start(ratio);
  if (!loop.run_until_locked_for(2e-6, 20e-6)) {
    result.failure = "no lock held for 2 us before the dropout";
    return result;
  }
  int band = loop.band(), code = loop.code();

  // Drop the reference and return it at the phase
  loop.stop_reference();
  double stop = loop.time();
  loop.run_until(stop + dropout_s);
  loop.start_reference(phase_deg);
  double back = loop.first_edge_after_restart();
  double end = back + 6e-6;
  loop.run_until(end);

  // Check the codes were held and lock fell
  if (loop.band() != band || loop.code() != code) {
    result.failure = "band or code changed over the dropout";
    return result;
  }
  bool fell = false;
  for (const LockEdge& edge : loop.lock_edges())
    if (!edge.level && edge.time >= stop) fell = true;
  if (!fell) {
    result.failure = "lock never fell over the dropout";
    return result;
  }

  // Time the relock from the first returning edge
  std::optional<double> rise = final_lock_time(loop.lock_edges(), back, end, 2e-6, &result.failure);
  if (rise) result.relock_time_s = *rise - back;
  return result;
}

PhaseStepTrace phase_step(const Parameters& parameters, const LogicFactory& logic, int ratio, int band, int code,
                          bool high_gain, double step_deg, double after_s) {
  PhaseStepTrace trace;
  if (band < 0 || band > 7 || code < 0 || code > 31) {
    trace.failure = "band must be 0 to 7 and code 0 to 31";
    return trace;
  }

  // Program the overrides in power-down, then wake in fixed gain
  Loop loop(parameters, logic());
  loop.set_reset(false);
  loop.write_register(CTRL, control_word(Mode::power_down, ratio));
  loop.write_register(BAND, 0x80u | static_cast<unsigned>(band));
  loop.write_register(TRIM, 0x80u | static_cast<unsigned>(code));
  loop.write_register(CTRL, control_word(high_gain ? Mode::fixed_high : Mode::fixed_low, ratio));

  // Lock and settle
  if (!loop.run_until_locked_for(3e-6, loop.time() + 30e-6)) {
    trace.failure = "no lock held for 3 us before the step";
    return trace;
  }

  // Record a few cycles, then step just after a reference edge
  loop.on_phase_error([&](double reference, double error) { trace.errors.emplace_back(reference, error); });
  loop.run_until(loop.time() + 16 / parameters.fref_hz);
  loop.run_until(loop.next_reference_edge() + 1e-9);
  loop.step_reference_phase(step_deg);
  trace.step_time_s = loop.next_reference_edge();
  loop.run_until(trace.step_time_s + after_s);
  if (!loop.lock()) trace.failure = "lock was low at the end of the step";
  return trace;
}

}  // namespace hualock
