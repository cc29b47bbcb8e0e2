// Event-driven loop

#include <algorithm>
#include <cmath>
#include <limits>

#include "hualock/model.hpp"

namespace hualock {

namespace {

constexpr double never = std::numeric_limits<double>::infinity();

// Longest step while a pump pulse flows, so the current follows vctrl
constexpr double pulse_step = 50e-12;
// Longest step otherwise, for the trapezoidal phase of the ring
constexpr double free_step = 2e-9;

enum class Event {
  none, pfd_reset, pfd_reference, pfd_feedback, feedback, oscillator, reference, early_sample, late_sample,
  miss_sample, bias_ready, ring_ready, pclk
};

}  // namespace

int divider_ratio(unsigned divider) {
  bool ext = divider & 1;
  unsigned select = divider >> 1 & 7;
  if (ext) {
    if (select & 4) throw ModelError("divider code " + std::to_string(divider) + " sets p2 with ext");
    return 4 + static_cast<int>(select);
  }
  return 8 + static_cast<int>(select);
}

unsigned control_word(Mode mode, int ratio, bool restart) {
  if (ratio < 6 || ratio > 9) throw ModelError("ratio " + std::to_string(ratio) + " is outside 6 to 9");
  return static_cast<unsigned>(mode) | static_cast<unsigned>(ratio - 6) << 2 | (restart ? 1u << 4 : 0u);
}

struct Loop::Impl {
  Parameters p;
  std::unique_ptr<Logic> logic;
  LoopFilter filter;
  double t = 0;

  LogicInputs in;
  LogicOutputs out;

  // Reference source
  double period = 0;
  double origin = 0;            // rising edges at origin + k period
  bool reference_on = true;
  double reference_next = 0;    // next edge of either polarity
  double restart_edge = never;

  // Register clock and bus
  double pclk_half = 0;
  double pclk_next = 0;
  enum class Bus { idle, setup, access } bus = Bus::idle;
  bool request = false, request_write = false, request_done = false;
  unsigned request_address = 0, request_data = 0, read_data = 0;

  // Bias and ring start
  bool bias_on = false, ring_on = false;
  double bias_at = never, ring_at = never;

  // Ring in cycles since its last rising edge, ckosc high for the first half
  double phase = 0.5;
  double frequency_rate = 0;
  std::uint64_t cycles = 0;

  // Divider
  int divider_count = 0;
  std::vector<std::pair<double, bool>> feedback_queue;

  // Phase detector
  double reference_delay = 0, feedback_delay = 0, miss_delay = 0;
  bool up = false, down = false;
  double up_time = 0, down_time = 0;
  double reset_at = never;
  double pfd_reference_at = never, pfd_feedback_at = never;
  double early_at = never, late_at = never, miss_at = never;
  bool early = false, late = false, miss = false, miss_value = false;
  double phase_error = 0;

  // Time outside the tuning grid
  double extrapolated = 0, extrapolated_trim = 0;

  // Records
  std::vector<LockEdge> lock_edges;
  std::vector<OutputChange> changes;
  std::function<void(double, double)> phase_callback;

  Impl(const Parameters& parameters, std::unique_ptr<Logic> logic_model, const LoopSettings& settings)
      : p(parameters), logic(std::move(logic_model)), filter(parameters) {
    if (!logic) throw ModelError("the loop needs a logic model");
    if (!(settings.pclk_hz > 0)) throw ModelError("pclk frequency must be positive");
    period = 1 / p.fref_hz;
    origin = std::fmod(settings.reference_phase_deg / 360.0, 1.0) * period;
    if (origin < 0) origin += period;
    reference_next = origin;
    pclk_half = 0.5 / settings.pclk_hz;
    pclk_next = pclk_half;
    reference_delay = std::max(0.0, -p.pfd_skew_s);
    feedback_delay = std::max(0.0, p.pfd_skew_s);
    miss_delay = p.pfd_miss_s - period;
    filter.set_state(0, 0, 0);

    // Start in reset
    // Clock every domain twice at time 0 with presetn low, because the Verilated
    // flops start at 0 and act on a reset only at a clock or reset edge.
    in.presetn = false;
    for (int pass = 0; pass < 2; ++pass) {
      for (bool* clock : {&in.pclk, &in.fb, &in.ref, &in.ckosc}) {
        *clock = true;
        logic->evaluate(in);
        *clock = false;
        logic->evaluate(in);
      }
    }
    out = logic->evaluate(in);
    react(out, true);
  }

  // Logic

  void evaluate() {
    for (int pass = 0; pass < 4; ++pass) {
      LogicOutputs next = logic->evaluate(in);
      LogicOutputs previous = out;
      out = next;
      react(previous, false);

      // Clear miss when lock (the PFD's arm) falls, then settle the logic again
      if (!out.lock && (miss || miss_at != never)) {
        miss_at = never;
        if (miss) {
          miss = false;
          in.miss = false;
          continue;
        }
      }
      return;
    }
    throw ModelError("logic outputs did not settle");
  }

  void react(const LogicOutputs& previous, bool first) {
    if (first || out.lock != previous.lock) {
      if (!first || out.lock) lock_edges.push_back({t, out.lock});
    }
    if (first || out.bias_en != previous.bias_en || out.divider != previous.divider || out.step != previous.step ||
        out.hold != previous.hold || out.test != previous.test || out.preset != previous.preset ||
        out.lock != previous.lock || out.band != previous.band || out.code != previous.code)
      changes.push_back({t, out});

    // Start or stop the bias and the ring
    // The ring is enabled with its bias, but it cannot run before the bias does, so it takes the later start.
    if (out.bias_en && (first || !previous.bias_en)) {
      bias_at = t + p.bias_start_s;
      ring_at = t + std::max(p.bias_start_s, p.ring_start_s);
    } else if (!out.bias_en && (first || previous.bias_en)) {
      bias_at = ring_at = never;
      bias_on = false;
      stop_ring();
    }
  }

  void stop_ring() {
    ring_on = false;
    phase = 0.5;
    frequency_rate = 0;
    divider_count = 0;
    if (in.ckosc) {
      in.ckosc = false;
      evaluate();
    }
  }

  // Analog state

  double frequency() const { return ring_on ? oscillator_frequency(p, out.band, filter.vtune()) : 0; }

  bool off_grid() const {
    double vtune = filter.vtune();
    return vtune < p.osc_vtune_v.front() || vtune > p.osc_vtune_v.back();
  }

  // The top level holds the pump on the logic's hold or on the PFD's miss, which acts at once
  bool held() const { return out.hold || miss; }
  bool up_on() const { return bias_on && ((up && !held()) || out.test); }
  bool down_on() const { return bias_on && down && !held(); }

  double pump_current() const {
    if (!bias_on) return 0;
    double v = filter.vctrl(), current = 0;
    if (up_on()) current += pump_up_current(p, out.code, out.step, v);
    if (down_on()) current -= pump_down_current(p, out.code, out.step, v);
    if (held() && !out.test) current -= std::fabs(p.pump_leak_a);
    return current;
  }

  void advance(double seconds) {
    if (seconds <= 0) return;
    double before = frequency();
    filter.advance(seconds, pump_current(), out.step, out.preset);
    if (ring_on && off_grid()) {
      extrapolated += seconds;
      if (out.test) extrapolated_trim += seconds;
    }
    if (ring_on) {
      double after = frequency();
      phase += 0.5 * (before + after) * seconds;
      if (seconds > 1e-13) frequency_rate = (after - before) / seconds;
    }
  }

  // Time until the ring reaches its next half cycle
  double oscillator_due() const {
    if (!ring_on) return never;
    double target = phase < 0.5 ? 0.5 : 1.0;
    double remaining = std::max(0.0, target - phase);
    double f = frequency();
    if (!(f > 0)) return never;
    double discriminant = f * f + 2 * frequency_rate * remaining;
    if (discriminant <= 0) return t + remaining / f;
    return t + 2 * remaining / (f + std::sqrt(discriminant));
  }

  // Event handlers

  void reference_edge() {
    bool rising = !in.ref;
    in.ref = rising;
    if (rising) {
      pfd_reference_at = t + reference_delay;
      reference_next = t + 0.5 * period;
    } else {
      reference_next = reference_on ? next_rise(t) : never;
    }
    evaluate();
  }

  double next_rise(double after) const {
    double k = std::floor((after - origin) / period) + 1;
    double edge = origin + k * period;
    if (edge <= after) edge += period;
    return edge;
  }

  void oscillator_edge() {
    if (phase < 0.75) {
      phase = 0.5;
      in.ckosc = false;
      evaluate();
      return;
    }
    phase = 0;
    ++cycles;
    in.ckosc = true;

    // Count for the divider, whose output is high for one oscillator cycle
    int ratio = divider_ratio(out.divider);
    ++divider_count;
    if (divider_count >= ratio) {
      divider_count = 0;
      feedback_queue.push_back({t + p.div_delay_s, true});
    } else if (divider_count == 1) {
      feedback_queue.push_back({t + p.div_delay_s, false});
    }
    evaluate();
  }

  void feedback_edge() {
    auto [when, rising] = feedback_queue.front();
    feedback_queue.erase(feedback_queue.begin());
    in.fb = rising;
    if (rising) pfd_feedback_at = when + feedback_delay;
    evaluate();
  }

  void pfd_reference() {
    pfd_reference_at = never;
    if (out.pfd_clear) {
      up = false;
    } else if (!up) {
      up = true;
      up_time = t;
    }
    if (down && reset_at == never) reset_at = t + p.pfd_reset_s;
    early_at = t + p.pfd_window_s[0];
  }

  void pfd_feedback() {
    pfd_feedback_at = never;
    bool was_down = down;
    if (out.pfd_clear) {
      down = false;
    } else if (!down) {
      down = true;
      down_time = t;
    }
    if (up && reset_at == never) reset_at = t + p.pfd_reset_s;
    late_at = t + p.pfd_window_s[1];

    // Sample the held down pulse for miss, which lock holds in reset
    if (out.lock) {
      miss_value = was_down;
      miss_at = t + miss_delay;
    }
  }

  void pfd_reset() {
    reset_at = never;
    double reference = up_time - reference_delay, feedback = down_time - feedback_delay;
    phase_error = feedback - reference;
    // The pump's switching charge beyond its DC current over the two pulses just ended
    if (bias_on && !held() && !out.test)
      filter.inject(pump_excess_charge(p, out.code, out.step, filter.vctrl(), phase_error));
    up = down = false;
    if (phase_callback) phase_callback(reference, phase_error);
  }

  void set_flag(bool& flag, bool& input, bool value) {
    if (flag == value) return;
    flag = input = value;
    evaluate();
  }

  void pclk_edge() {
    pclk_next = t + pclk_half;
    bool rising = !in.pclk;
    in.pclk = rising;
    if (rising) {
      if (bus == Bus::access && !request_write) read_data = out.prdata;
      evaluate();
      return;
    }

    // Drive the bus on the falling edge, away from the sampling edge
    switch (bus) {
      case Bus::idle:
        if (request) {
          in.psel = true;
          in.penable = false;
          in.pwrite = request_write;
          in.paddr = static_cast<std::uint8_t>(request_address & 15);
          in.pwdata = static_cast<std::uint8_t>(request_data & 255);
          bus = Bus::setup;
        }
        break;
      case Bus::setup:
        in.penable = true;
        bus = Bus::access;
        break;
      case Bus::access:
        in.psel = in.penable = false;
        bus = Bus::idle;
        request = false;
        request_done = true;
        break;
    }
    evaluate();
  }

  // Main loop

  void run_until(double end, const std::function<bool()>& done = nullptr) {
    while (t < end) {
      if (done && done()) return;

      // Find the earliest event
      Event kind = Event::none;
      double next = end;
      auto consider = [&](double when, Event event) {
        if (when < next) next = when, kind = event;
      };
      consider(reset_at, Event::pfd_reset);
      consider(pfd_reference_at, Event::pfd_reference);
      consider(pfd_feedback_at, Event::pfd_feedback);
      if (!feedback_queue.empty()) consider(feedback_queue.front().first, Event::feedback);
      consider(reference_next, Event::reference);
      consider(early_at, Event::early_sample);
      consider(late_at, Event::late_sample);
      consider(miss_at, Event::miss_sample);
      consider(bias_at, Event::bias_ready);
      consider(ring_at, Event::ring_ready);
      consider(pclk_next, Event::pclk);
      consider(oscillator_due(), Event::oscillator);
      next = std::max(next, t);

      // Cut long steps, shorter while a pump pulse flows
      double longest = (up_on() && !out.test) || down_on() ? pulse_step : free_step;
      if (next - t > longest) {
        advance(longest);
        t += longest;
        continue;
      }
      advance(next - t);
      t = next;

      switch (kind) {
        case Event::none: break;
        case Event::pfd_reset: pfd_reset(); break;
        case Event::pfd_reference: pfd_reference(); break;
        case Event::pfd_feedback: pfd_feedback(); break;
        case Event::feedback: feedback_edge(); break;
        case Event::oscillator: oscillator_edge(); break;
        case Event::reference: reference_edge(); break;
        case Event::early_sample:
          early_at = never;
          set_flag(early, in.early, up && !down);
          break;
        case Event::late_sample:
          late_at = never;
          set_flag(late, in.late, down && !up);
          break;
        case Event::miss_sample:
          miss_at = never;
          set_flag(miss, in.miss, miss_value && out.lock);
          break;
        case Event::bias_ready:
          bias_at = never;
          bias_on = true;
          break;
        case Event::ring_ready:
          ring_at = never;
          ring_on = true;
          phase = 0.5;
          frequency_rate = 0;
          break;
        case Event::pclk: pclk_edge(); break;
      }
    }
  }

  void transfer(bool write, unsigned address, unsigned data) {
    if (address > 15) throw ModelError("register address " + std::to_string(address) + " is outside 0 to 15");
    request = true;
    request_done = false;
    request_write = write;
    request_address = address;
    request_data = data;
    double limit = t + 10 * 2 * pclk_half;
    run_until(limit, [&] { return request_done; });
    if (!request_done) throw ModelError("register transfer did not finish");
  }
};

Loop::Loop(const Parameters& parameters, std::unique_ptr<Logic> logic, const LoopSettings& settings)
    : impl_(std::make_unique<Impl>(parameters, std::move(logic), settings)) {}

Loop::~Loop() = default;

void Loop::start(int ratio, Mode mode) {
  unsigned word = control_word(mode, ratio);
  set_reset(false);
  write_register(CTRL, word);
}

void Loop::set_reset(bool asserted) {
  impl_->in.presetn = !asserted;
  if (asserted) impl_->bus = Impl::Bus::idle, impl_->request = false;
  impl_->evaluate();
}

void Loop::write_register(unsigned address, unsigned value) { impl_->transfer(true, address, value); }

unsigned Loop::read_register(unsigned address) {
  impl_->transfer(false, address, 0);
  return impl_->read_data;
}

void Loop::stop_reference() {
  Impl& m = *impl_;
  m.reference_on = false;
  if (!m.in.ref) m.reference_next = never;
}

void Loop::start_reference(double phase_deg) {
  Impl& m = *impl_;
  m.origin += phase_deg / 360.0 * m.period;
  m.reference_on = true;
  if (!m.in.ref) m.reference_next = m.next_rise(m.t);
  m.restart_edge = m.in.ref ? m.next_rise(m.reference_next) : m.reference_next;
}

void Loop::step_reference_phase(double degrees) {
  Impl& m = *impl_;
  double shift = degrees / 360.0 * m.period;
  m.origin -= shift;
  if (m.reference_on || m.in.ref) m.reference_next = std::max(m.t, m.reference_next - shift);
}

bool Loop::reference_running() const { return impl_->reference_on; }
double Loop::first_edge_after_restart() const { return impl_->restart_edge; }

double Loop::next_reference_edge() const {
  const Impl& m = *impl_;
  if (!m.reference_on) return std::numeric_limits<double>::infinity();
  return m.in.ref ? m.next_rise(m.reference_next) : m.reference_next;
}

void Loop::run_until(double time_s) { impl_->run_until(time_s); }

bool Loop::run_until_locked_for(double hold_s, double limit_s) {
  Impl& m = *impl_;
  auto held = [&] {
    return m.out.lock && !m.lock_edges.empty() && m.lock_edges.back().level &&
           m.t - m.lock_edges.back().time >= hold_s;
  };
  m.run_until(limit_s, held);
  return held();
}

double Loop::time() const { return impl_->t; }
const LogicOutputs& Loop::outputs() const { return impl_->out; }
int Loop::ratio() const { return divider_ratio(impl_->out.divider); }
double Loop::vctrl() const { return impl_->filter.vctrl(); }
double Loop::vzero() const { return impl_->filter.vzero(); }
double Loop::vtune() const { return impl_->filter.vtune(); }
double Loop::oscillator_hz() const { return impl_->frequency(); }
bool Loop::ckosc() const { return impl_->in.ckosc; }
std::uint64_t Loop::oscillator_cycles() const { return impl_->cycles; }
double Loop::phase_error() const { return impl_->phase_error; }
double Loop::extrapolated_s() const { return impl_->extrapolated; }
double Loop::extrapolated_trim_s() const { return impl_->extrapolated_trim; }
bool Loop::early() const { return impl_->early; }
bool Loop::late() const { return impl_->late; }
bool Loop::miss() const { return impl_->miss; }
const std::vector<LockEdge>& Loop::lock_edges() const { return impl_->lock_edges; }
const std::vector<OutputChange>& Loop::output_changes() const { return impl_->changes; }

void Loop::on_phase_error(std::function<void(double, double)> callback) { impl_->phase_callback = std::move(callback); }

}  // namespace hualock
