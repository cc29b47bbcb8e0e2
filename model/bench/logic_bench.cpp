// Hualock logic bench

#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <cstring>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "../tests/rtl_constants.hpp"
#include "hualock/model.hpp"

using namespace hualock;

namespace {

// Trim constants of the logic, read at start, and the specification's start-up limits
rtl_constants::Trim trim;
constexpr double cold_start_limit = 6.5e-6;
constexpr double relock_limit = 1.2e-6;

constexpr unsigned cal_done_bit = 4, cal_fail_bit = 8;

std::string format(const char* pattern, ...) __attribute__((format(printf, 1, 2)));

std::string format(const char* pattern, ...) {
  char text[512];
  va_list arguments;
  va_start(arguments, pattern);
  std::vsnprintf(text, sizeof text, pattern, arguments);
  va_end(arguments);
  return text;
}

class Case {
 public:
  explicit Case(std::string name) : name_(std::move(name)) {}

  void note(const std::string& text) const {
    std::printf("    %s\n", text.c_str());
    std::fflush(stdout);
  }

  bool expect(bool condition, const std::string& what) {
    std::printf("    %s %s\n", condition ? "ok  " : "MISS", what.c_str());
    std::fflush(stdout);
    if (!condition) misses_.push_back(what);
    return condition;
  }

  const std::string& name() const { return name_; }
  const std::vector<std::string>& misses() const { return misses_; }

 private:
  std::string name_;
  std::vector<std::string> misses_;
};

// Loop helpers

std::unique_ptr<Loop> started(const Parameters& parameters, int ratio, Mode mode = Mode::automatic, double phase = 0) {
  LoopSettings settings;
  settings.reference_phase_deg = phase;
  auto loop = std::make_unique<Loop>(parameters, make_rtl_logic(), settings);
  loop->start(ratio, mode);
  return loop;
}

// Oscillator cycles over 64 reference cycles, 576 at N = 9 in lock
std::uint64_t count_cycles(Loop& loop, double fref) {
  std::uint64_t before = loop.oscillator_cycles();
  loop.run_for(64 / fref);
  return loop.oscillator_cycles() - before;
}

// Band and code as calibration first hands over to the loop, and how many times it did
struct Handover {
  int band = -1, code = -1, count = 0;
};

Handover handover(const Loop& loop) {
  Handover result;
  bool preset = true;
  for (const OutputChange& change : loop.output_changes()) {
    if (preset && !change.outputs.preset && result.count++ == 0) {
      result.band = change.outputs.band;
      result.code = change.outputs.code;
    }
    preset = change.outputs.preset;
  }
  return result;
}

double ideal_code(const Parameters& parameters, int ratio, int band, int fine) {
  double vp = parameters.filter_vp_v, resistance = parameters.filter_r_ohm[0] + parameters.filter_rp_ohm;
  double volts = vp;
  for (int pass = 0; pass < 50; ++pass) volts = vp + pump_up_current(parameters, fine, 0, volts) * resistance;
  double difference = (oscillator_frequency(parameters, band, volts) - oscillator_frequency(parameters, band, vp)) *
                      64 / parameters.fref_hz;
  return trim.k() * ratio * fine / (trim.fixed_code * difference);
}

int rounded_code(int ratio, int fine, int difference) {
  if (difference <= 0) return -1;
  double exact = trim.k() * ratio * fine / (trim.fixed_code * static_cast<double>(difference));
  return static_cast<int>(std::floor(exact + 0.5));
}

// First handover after a time, with the rises of preset and of test after it
struct Restarted {
  Handover first;
  int presets = 0, trims = 0;
};

Restarted restarted_after(const Loop& loop, double after) {
  Restarted result;
  bool preset = true, test = false;
  for (const OutputChange& change : loop.output_changes()) {
    if (change.time > after) {
      if (!preset && change.outputs.preset) ++result.presets;
      if (!test && change.outputs.test) ++result.trims;
      if (preset && !change.outputs.preset && result.first.count++ == 0) {
        result.first.band = change.outputs.band;
        result.first.code = change.outputs.code;
      }
    }
    preset = change.outputs.preset;
    test = change.outputs.test;
  }
  return result;
}

// Code loaded for the fine count: half the fixed code when the coarse count found a large step
int fine_code(const Loop& loop) {
  int code = trim.fixed_code;
  for (const OutputChange& change : loop.output_changes())
    if (change.outputs.test) code = change.outputs.code;
  return code;
}

// Cases

void cold_start(Case& c, const Parameters& p, int ratio) {
  const double run = 16e-6;
  auto loop = started(p, ratio);
  loop->run_until(run);
  std::string why;
  std::optional<double> locked = final_lock_time(loop->lock_edges(), 0, run, 2e-6, &why);
  int band = loop->band(), code = loop->code();
  int difference = static_cast<int>(loop->read_register(TRIMDIFF));
  unsigned status = loop->read_register(STATUS);
  if (locked) c.note(format("lock at %.3f us, band %d, code %d, trim difference %d", *locked * 1e6, band, code,
                            difference));
  c.expect(locked.has_value(), "lock held 2 us to the end of a 16 us run" + (locked ? "" : " (" + why + ")"));
  if (locked) c.expect(*locked <= cold_start_limit, "lock within 6.5 us of reset");
  c.expect((status & cal_done_bit) && !(status & cal_fail_bit), "cal_done high, cal_fail low");
  c.expect(handover(*loop).count == 1, "calibrated once, with no retry");
  double target = ratio * p.fref_hz;
  c.expect(oscillator_frequency(p, band, p.filter_vp_v) <= target,
           format("band %d runs at or below %.1f MHz at VP", band, target / 1e6));
  c.expect(band == 7 || oscillator_frequency(p, band + 1, p.filter_vp_v) > (16.0 * ratio - 3) / 16 * p.fref_hz,
           "the next band up fails the search rule");
  c.expect(code == rounded_code(ratio, fine_code(*loop), difference), "code follows the trim formula");
}

void restarts(Case& c, const Parameters& p) {
  auto loop = started(p, 6);
  if (!c.expect(loop->run_until_locked_for(2e-6, 20e-6), "first lock")) return;
  int band = loop->band(), code = loop->code();
  c.note(format("band %d, code %d", band, code));
  for (int restart = 1; restart <= 2; ++restart) {
    double written = loop->time();
    loop->write_register(CTRL, control_word(Mode::automatic, 6, true));
    loop->run_for(0.5e-6);
    bool preset = false;
    for (const OutputChange& change : loop->output_changes())
      if (change.time > written && change.outputs.preset) preset = true;
    c.expect(preset, format("restart %d starts calibration again", restart));
    c.expect(!loop->lock(), format("restart %d drops lock", restart));
    c.expect((loop->read_register(CTRL) & 0x10) == 0, format("restart %d bit has cleared", restart));
    if (!c.expect(loop->run_until_locked_for(2e-6, loop->time() + 20e-6), format("restart %d locks", restart))) return;
    c.expect(loop->band() == band && loop->code() == code,
             format("restart %d gives band %d, code %d", restart, loop->band(), loop->code()));
  }
}

void change_ratio(Case& c, const Parameters& p) {
  auto loop = started(p, 6);
  if (!c.expect(loop->run_until_locked_for(2e-6, 20e-6), "lock at N = 6")) return;
  std::uint64_t before = count_cycles(*loop, p.fref_hz);
  c.expect(before >= 383 && before <= 385, format("%llu oscillator cycles in 64 reference cycles (384)",
                                                  static_cast<unsigned long long>(before)));
  double written = loop->time();
  loop->write_register(CTRL, control_word(Mode::automatic, 9));
  loop->run_for(0.5e-6);
  c.expect(!loop->lock(), "lock drops after the change");
  c.expect(loop->ratio() == 9, "divider set to N = 9");
  if (!c.expect(loop->run_until_locked_for(2e-6, loop->time() + 20e-6), "lock at N = 9")) return;
  std::optional<double> relocked = final_lock_time(loop->lock_edges(), written, loop->time(), 2e-6);
  if (relocked) c.note(format("locked %.3f us after the write, band %d, code %d", (*relocked - written) * 1e6,
                              loop->band(), loop->code()));
  c.expect(relocked && *relocked - written <= cold_start_limit, "lock within 6.5 us of the change");
  std::uint64_t cycles = count_cycles(*loop, p.fref_hz);
  c.expect(cycles >= 575 && cycles <= 577, format("%llu oscillator cycles in 64 reference cycles (576)",
                                                  static_cast<unsigned long long>(cycles)));
  int difference = static_cast<int>(loop->read_register(TRIMDIFF));
  c.expect(loop->code() == rounded_code(9, fine_code(*loop), difference), "code follows the trim formula");
  c.expect(oscillator_frequency(p, loop->band(), p.filter_vp_v) <= 9 * p.fref_hz, "band at or below target at VP");
}

void dropout(Case& c, const Parameters& p) {
  // Timed relock, as the model's figure
  RelockCase timed = relock_case(p, make_rtl_logic, 9, 0);
  if (timed.relock_time_s) c.note(format("relock %.3f us after the first returning edge", *timed.relock_time_s * 1e6));
  c.expect(timed.relock_time_s.has_value(), "relock timed" + (timed.failure.empty() ? "" : " (" + timed.failure + ")"));
  if (timed.relock_time_s) c.expect(*timed.relock_time_s <= relock_limit, "relock within 1.2 us");

  // Pump hold and frozen codes over the dropout
  auto loop = started(p, 9);
  if (!c.expect(loop->run_until_locked_for(2e-6, 20e-6), "lock before the dropout")) return;
  int band = loop->band(), code = loop->code();
  loop->run_until(loop->next_reference_edge() + 1e-9);
  double missing = loop->next_reference_edge();
  loop->stop_reference();
  loop->run_until(missing + 2e-6);
  double held = -1, fell = -1;
  bool moved = false;
  for (const OutputChange& change : loop->output_changes()) {
    if (change.time < missing) continue;
    if (held < 0 && change.outputs.hold) held = change.time;
    if (fell < 0 && !change.outputs.lock) fell = change.time;
    if (change.outputs.band != band || change.outputs.code != code) moved = true;
  }
  if (held >= 0) c.note(format("pump held %.1f ns after the first missing reference edge", (held - missing) * 1e9));
  c.expect(held >= 0 && loop->outputs().hold, "pump held through the dropout");
  c.expect(fell >= 0, "lock falls");
  c.expect(!moved, "band and code held");
}

struct Window {
  double start;
  std::string label;
};

void dropout_windows(Case& c, const Parameters& typical, int ratio, double scale) {
  Parameters p = typical;
  scale_oscillator(p, scale);

  // Undisturbed run and its visible calibration steps
  auto reference = started(p, ratio);
  reference->run_until(16e-6);
  Handover undisturbed = handover(*reference);
  int band = undisturbed.band, code = undisturbed.code;
  std::vector<Window> steps;
  int last_band = 4;
  double test_rise = -1, test_fall = -1;
  for (const OutputChange& change : reference->output_changes()) {
    if (change.outputs.preset && change.outputs.band != last_band && test_rise < 0) {
      steps.push_back({change.time, format("search step %zu", steps.size() + 2)});
      last_band = change.outputs.band;
    }
    if (change.outputs.test && test_rise < 0) test_rise = change.time;
    if (!change.outputs.test && test_rise >= 0 && test_fall < 0) test_fall = change.time;
  }
  if (!c.expect(test_rise > 0 && test_fall > test_rise && undisturbed.count == 1 && reference->lock(),
                "undisturbed run calibrates once and locks"))
    return;
  if (!steps.empty()) steps.back().label = "last search step and held count";
  steps.insert(steps.begin(), {0.1e-6, "search step 1"});
  steps.push_back({test_rise, "counts with the test current"});
  c.note(format("undisturbed: band %d, code %d, test current from %.3f to %.3f us", band, code, test_rise * 1e6,
                test_fall * 1e6));

  // Scan dropout starts through every count
  std::vector<std::string> keys;
  std::map<std::string, int> runs, misses;
  for (double duration : {2e-6, 0.1e-6}) {
    for (double start = 0.1e-6; start < test_fall; start += 64e-9) {
      std::string label;
      for (const Window& window : steps)
        if (start >= window.start) label = window.label;
      auto loop = started(p, ratio);
      loop->run_until(start);
      loop->stop_reference();
      loop->run_for(duration);
      loop->start_reference(0);
      loop->run_until(loop->time() + 14e-6);
      std::string key = label + format(", %.1f us", duration * 1e6);
      if (!runs.count(key)) keys.push_back(key);
      ++runs[key];
      Handover first = handover(*loop);
      if (first.band != band || first.code != code || first.count != 1 || !loop->lock()) {
        ++misses[key];
        c.expect(false, format("%.1f us dropout at %.3f us (%s): band %d, code %d, %d calibrations, lock %d",
                               duration * 1e6, start * 1e6, label.c_str(), first.band, first.code, first.count,
                               loop->lock()));
      }
    }
  }
  for (const std::string& key : keys)
    c.expect(!misses.count(key), format("%s: %d dropouts, band and code as undisturbed in %d", key.c_str(), runs[key],
                                        runs[key] - (misses.count(key) ? misses[key] : 0)));
}

void band_edge(Case& c, const Parameters& p) {
  // Sweep the ring across the band 6 to 7 edge of the search rule at N = 9
  const int ratio = 9;
  double rule = (16.0 * ratio - 2) / 16 * p.fref_hz;
  double edge = rule / oscillator_frequency(p, 7, p.filter_vp_v);
  int runs = 0;
  for (int k = -6; k <= 6; ++k) {
    double scale = edge * (1 + 0.005 * k);
    Parameters scaled = p;
    scale_oscillator(scaled, scale);
    for (double phase : {0.0, 90.0, 180.0, 270.0}) {
      auto loop = started(scaled, ratio, Mode::automatic, phase);
      loop->run_until(7e-6);
      ++runs;
      unsigned status = loop->read_register(STATUS);
      int band = loop->band(), code = loop->code();
      int difference = static_cast<int>(loop->read_register(TRIMDIFF));
      int fine = fine_code(*loop);
      std::string label = format("scale %.4f, phase %.0f: band %d, code %d", scale, phase, band, code);
      if (!(status & cal_done_bit) || (status & cal_fail_bit)) {
        c.expect(false, label + ", calibration did not finish");
        continue;
      }
      double at_vp = oscillator_frequency(scaled, band, p.filter_vp_v);
      if (at_vp > ratio * p.fref_hz) c.expect(false, label + format(", %.2f MHz at VP above target", at_vp / 1e6));
      if (band < 7 && oscillator_frequency(scaled, band + 1, p.filter_vp_v) <= (16.0 * ratio - 3) / 16 * p.fref_hz)
        c.expect(false, label + ", a faster band passes the rule");
      double ideal = ideal_code(scaled, ratio, band, fine);
      double measured = trim.k() * ratio * fine / (trim.fixed_code * static_cast<double>(difference));
      if (std::fabs(measured - ideal) > 0.05 * ideal)
        c.expect(false, label + format(", trim %.2f against ideal %.2f", measured, ideal));
      if (code != std::clamp(rounded_code(ratio, fine, difference), 1, 31))
        c.expect(false, label + ", code is not the rounded trim");
    }
  }
  c.expect(c.misses().empty(), format("%d runs from %.4f to %.4f of the ring's frequency: band at or below target "
                                      "at VP, fastest within one count, trim within 5%% of ideal",
                                      runs, edge * 0.97, edge * 1.03));
}

void cannot_succeed(Case& c, const Parameters& p, int ratio, double scale) {
  Parameters scaled = p;
  scale_oscillator(scaled, scale);
  auto loop = started(scaled, ratio);
  loop->run_until(7e-6);
  unsigned early_status = loop->read_register(STATUS);
  loop->run_until(20e-6);
  unsigned status = loop->read_register(STATUS);

  // Count band searches by their first step away from band 4
  int searches = 0, last_band = 4;
  for (const OutputChange& change : loop->output_changes()) {
    if (last_band == 4 && change.outputs.band != 4) ++searches;
    last_band = change.outputs.band;
  }
  c.note(format("STATUS 0x%02x at 7 us and 0x%02x at 20 us, %d band searches", early_status, status, searches));
  c.expect(early_status & cal_fail_bit, "cal_fail within 7 us");
  c.expect(searches == 2, "one retry");
  c.expect((status & cal_fail_bit) && !(status & cal_done_bit), "cal_fail held and cal_done low at 20 us");
  c.expect(loop->outputs().hold && !loop->outputs().test, "pump held");
  c.expect(loop->lock_edges().empty(), "lock never rose");
}

void fixed_gain(Case& c, const Parameters& p, Mode mode) {
  int expected = mode == Mode::fixed_high ? 3 : 0;
  auto loop = started(p, 9, mode);
  bool locked = loop->run_until_locked_for(2e-6, 20e-6);
  c.expect(locked, "lock held 2 us");
  if (!locked) return;
  c.note(format("lock at %.3f us", loop->lock_edges().back().time * 1e6));
  bool steady = true;
  for (const OutputChange& change : loop->output_changes())
    if (!change.outputs.preset && change.outputs.step != expected) steady = false;
  c.expect(steady, format("gain step %d throughout acquisition and lock", expected));
  c.expect((loop->read_register(STATUS) >> 4 & 3) == static_cast<unsigned>(expected), "STATUS shows the step");
}

void power_down(Case& c, const Parameters& p) {
  auto loop = started(p, 6);
  if (!c.expect(loop->run_until_locked_for(2e-6, 20e-6), "lock before power-down")) return;
  int band = loop->band(), code = loop->code();
  loop->write_register(CTRL, control_word(Mode::power_down, 6));
  loop->run_for(0.2e-6);
  c.expect(!loop->outputs().bias_en, "bias_en low");
  c.expect(loop->oscillator_hz() == 0, "ring stopped");
  c.expect(!loop->lock() && loop->outputs().hold && loop->outputs().preset, "lock low, pump held, filter preset");
  c.expect((loop->read_register(STATUS) & 0x0f) == 0, "STATUS cleared");
  loop->run_for(1e-6);

  double woken = loop->time();
  loop->write_register(CTRL, control_word(Mode::automatic, 6));
  c.expect(loop->outputs().bias_en, "bias_en high after wake");
  bool locked = loop->run_until_locked_for(2e-6, woken + 20e-6);
  std::optional<double> at = final_lock_time(loop->lock_edges(), woken, loop->time(), 2e-6);
  if (at) c.note(format("lock %.3f us after wake, band %d, code %d", (*at - woken) * 1e6, loop->band(), loop->code()));
  c.expect(locked && at && *at - woken <= cold_start_limit, "lock within 6.5 us of wake");
  c.expect(loop->band() == band && loop->code() == code, "same band and code as before power-down");
}

void wake_without_overrides(Case& c, const Parameters& p, bool odd_transfers) {
  auto loop = started(p, 9);
  if (!c.expect(loop->run_until_locked_for(2e-6, 20e-6), "calibrated lock")) return;
  int band = loop->band(), code = loop->code();

  // Lock on overrides away from the calibrated band and code
  // Each write is left 0.5 us to cross alone. The set sent at reset, the CTRL
  // write of the start and the two overrides make four transfers before
  // power-down, and a PHASE write makes five.
  int forced_band = band > 0 ? band - 1 : 1, forced_code = code <= 27 ? code + 4 : code - 4;
  loop->write_register(BAND, 0x80u | static_cast<unsigned>(forced_band));
  loop->run_for(0.5e-6);
  loop->write_register(TRIM, 0x80u | static_cast<unsigned>(forced_code));
  loop->run_for(0.5e-6);
  if (odd_transfers) {
    loop->write_register(PHASE, 3);
    loop->run_for(0.5e-6);
  }
  bool forced = loop->run_until_locked_for(2e-6, loop->time() + 20e-6);
  c.note(format("calibrated band %d, code %d; overrides band %d, code %d", band, code, forced_band, forced_code));
  c.expect(forced && loop->band() == forced_band && loop->code() == forced_code, "lock on both overrides");

  // Clear both overrides while powered down, then wake
  loop->write_register(CTRL, control_word(Mode::power_down, 9));
  loop->run_for(0.5e-6);
  loop->write_register(BAND, 0x04);
  loop->write_register(TRIM, 0x10);
  loop->run_for(0.5e-6);
  double woken = loop->time();
  loop->write_register(CTRL, control_word(Mode::automatic, 9));
  bool locked = loop->run_until_locked_for(2e-6, woken + 20e-6);

  Restarted after = restarted_after(*loop, woken);
  unsigned status = loop->read_register(STATUS);
  c.note(format("after wake: first handover band %d, code %d, %d trims, STATUS 0x%02x", after.first.band,
                after.first.code, after.trims, status));
  c.expect(after.trims == 1, "wake runs the band search and the trim once");
  c.expect(after.first.count == 1 && after.first.band == band && after.first.code == code,
           format("first handover after wake at the calibrated band %d and code %d", band, code));
  c.expect(locked && loop->band() == band && loop->code() == code, "lock after wake at the calibrated band and code");
  c.expect((status & cal_done_bit) && !(status & cal_fail_bit), "cal_done high, cal_fail low");
}

void restart_written_twice(Case& c, const Parameters& p) {
  // Run the bus at 200 MHz, so that both restart writes land while the
  // transfer that the PHASE write starts is still in flight.
  LoopSettings settings;
  settings.pclk_hz = 200e6;
  auto loop = std::make_unique<Loop>(p, make_rtl_logic(), settings);
  loop->start(9);
  if (!c.expect(loop->run_until_locked_for(2e-6, 20e-6), "first lock")) return;
  int band = loop->band(), code = loop->code();

  double written = loop->time();
  loop->write_register(PHASE, 3);
  loop->write_register(CTRL, control_word(Mode::automatic, 9, true));
  loop->write_register(CTRL, control_word(Mode::automatic, 9, true));
  c.note(format("three writes in %.0f ns", (loop->time() - written) * 1e9));
  loop->run_for(0.5e-6);
  c.expect((loop->read_register(CTRL) & 0x10) == 0, "restart bit has cleared");
  bool locked = loop->run_until_locked_for(2e-6, loop->time() + 20e-6);

  Restarted after = restarted_after(*loop, written);
  c.note(format("preset rose %d times and the trim ran %d times after the writes", after.presets, after.trims));
  c.expect(after.presets == 1 && after.trims == 1, "one restart");
  c.expect(locked && loop->band() == band && loop->code() == code,
           format("lock again at band %d, code %d", loop->band(), loop->code()));
}

void registers(Case& c, const Parameters& p) {
  struct Entry {
    const char* name;
    unsigned address, reset, pattern, readback;
    bool writable;
  };
  // Registers with a pattern and what reads back. The CTRL pattern powers down, so the rest are written
  // with the fb domain held in reset and the status still.
  const Entry entries[] = {
      {"CTRL", CTRL, 0x0c, 0xef, 0x0f, true},      {"BAND", BAND, 0x04, 0xfd, 0x85, true},
      {"TRIM", TRIM, 0x10, 0xf7, 0x97, true},      {"RULE0", RULE0, 0xf8, 0x5a, 0x5a, true},
      {"RULE1", RULE1, 0xff, 0xa5, 0xa5, true},    {"RULE2", RULE2, 0xf8, 0x3c, 0x3c, true},
      {"RULE3", RULE3, 0xff, 0xc3, 0xc3, true},    {"PHASE", PHASE, 0x03, 0xfe, 0x02, true},
      {"STATUS", STATUS, 0x00, 0xff, 0, false},    {"COUNT", COUNT, 0x00, 0xff, 0, false},
      {"TRIMDIFF", TRIMDIFF, 0x00, 0xff, 0, false}, {"CAL", CAL, 0x84, 0xff, 0, false},
      {"unmapped 0xC", 0xc, 0x00, 0xff, 0x00, true}, {"unmapped 0xF", 0xf, 0x00, 0xff, 0x00, true},
  };

  // Read the reset values before the ring has run a count
  auto loop = started(p, 9);
  for (const Entry& e : entries) {
    unsigned value = loop->read_register(e.address);
    c.expect(value == e.reset, format("%s resets to 0x%02x (read 0x%02x)", e.name, e.reset, value));
  }

  // Write each register and read it back; a read-only one keeps its value
  for (const Entry& e : entries) {
    unsigned before = loop->read_register(e.address);
    loop->write_register(e.address, e.pattern);
    unsigned value = loop->read_register(e.address);
    if (e.writable)
      c.expect(value == e.readback, format("%s written 0x%02x reads 0x%02x (read 0x%02x)", e.name, e.pattern,
                                           e.readback, value));
    else
      c.expect(value == before, format("%s written 0x%02x keeps 0x%02x (read 0x%02x)", e.name, e.pattern, before,
                                       value));
  }

  // Write the reset values back, CTRL last
  for (auto it = std::rbegin(entries); it != std::rend(entries); ++it) {
    if (!it->writable) continue;
    loop->write_register(it->address, it->reset);
    unsigned value = loop->read_register(it->address);
    c.expect(value == it->reset, format("%s written back to 0x%02x (read 0x%02x)", it->name, it->reset, value));
  }

  // Check restart reads 1 until the fb domain has taken it
  loop->write_register(CTRL, control_word(Mode::automatic, 9, true));
  unsigned busy = loop->read_register(CTRL);
  loop->run_for(1e-6);
  unsigned cleared = loop->read_register(CTRL);
  c.expect((busy & 0x10) && !(cleared & 0x10), format("restart reads 1 then clears (0x%02x, 0x%02x)", busy, cleared));

  // Check CAL shows the band and code in use once locked
  if (c.expect(loop->run_until_locked_for(1e-6, loop->time() + 20e-6), "lock after the restart")) {
    unsigned cal = loop->read_register(CAL);
    c.expect(cal == (static_cast<unsigned>(loop->code()) << 3 | static_cast<unsigned>(loop->band())),
             format("CAL reads 0x%02x with band %d and code %d in use", cal, loop->band(), loop->code()));
  }
}

}  // namespace

int main(int argc, char** argv) {
  std::string path;
  for (int k = 1; k < argc; ++k) {
    if (!std::strcmp(argv[k], "--parameters") && k + 1 < argc) path = argv[++k];
    else {
      std::fprintf(stderr, "usage: hualock-logic-bench --parameters FILE\n");
      return 2;
    }
  }
  if (path.empty()) {
    std::fprintf(stderr, "usage: hualock-logic-bench --parameters FILE\n");
    return 2;
  }

  try {
    Parameters p = load_parameters(path);
    trim = rtl_constants::read_trim({std::filesystem::current_path(), std::filesystem::path(argv[0]).parent_path()});
    std::printf("trim constants from %s: K %.4f, fixed code %d, coarse limit %d\n", trim.file.c_str(), trim.k(),
                trim.fixed_code, trim.coarse_limit);
    double begin = cpu_seconds();

    // Every case, in order
    std::vector<std::pair<std::string, std::function<void(Case&)>>> cases = {
        {"cold start at N = 6", [&](Case& c) { cold_start(c, p, 6); }},
        {"cold start at N = 9", [&](Case& c) { cold_start(c, p, 9); }},
        {"two restarts give the same code", [&](Case& c) { restarts(c, p); }},
        {"change of N from 6 to 9", [&](Case& c) { change_ratio(c, p); }},
        {"2 us reference dropout in lock", [&](Case& c) { dropout(c, p); }},
        {"dropouts inside every calibration count at N = 6", [&](Case& c) { dropout_windows(c, p, 6, 1.0); }},
        // A dropout can only lengthen a count, which a band that fails anyway hides. The ring at 0.854 keeps
        // its band at every search step at N = 9 and puts the ideal code at 10.0, away from a rounding point.
        {"dropouts inside every calibration count, ring at 0.854", [&](Case& c) { dropout_windows(c, p, 9, 0.854); }},
        {"ring swept across a band edge", [&](Case& c) { band_edge(c, p); }},
        {"ring too slow in every band", [&](Case& c) { cannot_succeed(c, p, 9, 0.5); }},
        {"ring 25% fast at N = 6", [&](Case& c) { cannot_succeed(c, p, 6, 1.25); }},
        {"fixed low gain", [&](Case& c) { fixed_gain(c, p, Mode::fixed_low); }},
        {"fixed high gain", [&](Case& c) { fixed_gain(c, p, Mode::fixed_high); }},
        {"power-down and wake", [&](Case& c) { power_down(c, p); }},
        {"overrides cleared in power-down after four transfers", [&](Case& c) { wake_without_overrides(c, p, false); }},
        {"overrides cleared in power-down after five transfers", [&](Case& c) { wake_without_overrides(c, p, true); }},
        {"two restart writes inside one transfer", [&](Case& c) { restart_written_twice(c, p); }},
        {"registers", [&](Case& c) { registers(c, p); }},
    };

    std::vector<std::string> missed;
    int number = 0;
    for (auto& [name, body] : cases) {
      Case c(name);
      std::printf("case %d: %s\n", ++number, name.c_str());
      std::fflush(stdout);
      try {
        body(c);
      } catch (const std::exception& error) {
        c.expect(false, std::string("error: ") + error.what());
      }
      std::printf("  %s\n", c.misses().empty() ? "pass" : "MISSED");
      if (!c.misses().empty()) missed.push_back(name);
    }

    // Summary
    std::printf("cpu_s = %.3g\n", cpu_seconds() - begin);
    std::printf("cases = %zu\n", cases.size());
    std::printf("failures = %zu\n", missed.size());
    for (const std::string& name : missed) std::printf("missed: %s\n", name.c_str());
    return missed.empty() ? 0 : 1;
  } catch (const std::exception& error) {
    std::fprintf(stderr, "hualock-logic-bench: %s\n", error.what());
    return 2;
  }
}
