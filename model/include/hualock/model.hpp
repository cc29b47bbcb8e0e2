// Hualock loop model

#pragma once

#include <array>
#include <complex>
#include <cstdint>
#include <functional>
#include <memory>
#include <optional>
#include <stdexcept>
#include <string>
#include <vector>

namespace hualock {

// Block parameters

// Thrown for a parameter file that is missing, unknown or garbled. The message names the file,
// the line and the key.
class ParameterError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Thrown when a run cannot go on (a bad register address, a divider code outside the cell's range).
class ModelError : public std::runtime_error {
 public:
  using std::runtime_error::runtime_error;
};

// Figures of one corner, in SI units, as the block benches measure them.
struct Parameters {
  std::string file;

  double fref_hz = 0;
  double vdd_v = 0;

  std::vector<double> pump_vout_v;      // output-voltage grid of the pump curves
  std::vector<double> pump_up_a;        // up current at code 16, step 0, on that grid
  std::vector<double> pump_down_a;      // down current at code 16, step 0, on that grid
  std::vector<double> pump_bit_a;       // up current of code 1, 2, 4, 8 and 16 alone, step 0, 0.6 V
  std::vector<double> pump_step_gain;   // current at step 0..3 over step 0
  double pump_leak_a = 0;               // leakage with hold high, drawn from vctrl as a magnitude
  double pump_charge_v = 0;             // vctrl of the charge-per-cycle bench, at code 16
  // Charge-per-cycle table, five or more points of equal count in each list
  std::vector<double> pump_charge_offset_s;  // phase offsets, feedback minus reference at the PFD pins, increasing
  std::vector<double> pump_charge_low_c;     // net charge into vctrl per reference cycle there, step 0
  std::vector<double> pump_charge_high_c;    // the same in step 3

  std::vector<double> filter_r_ohm;     // zero resistor at step 0..3
  double filter_c1_f = 0;
  double filter_c2_f = 0;
  double filter_r3_ohm = 0;
  double filter_c3_f = 0;
  double filter_vp_v = 0;
  double filter_rp_ohm = 0;

  double pfd_reset_s = 0;
  double pfd_skew_s = 0;                // fb path delay minus reference path delay
  std::vector<double> pfd_window_s;     // early and late thresholds
  double pfd_miss_s = 0;                // missing reference edge to miss, fb at the reference period

  std::vector<double> osc_vtune_v;
  std::array<std::vector<double>, 8> osc_band_hz;  // empty for a band that the file does not hold
  double osc_input_f = 0;

  double div_delay_s = 0;
  double bias_start_s = 0;              // bias_en rising to the bias, and so the pump, ready
  double ring_start_s = 0;              // bias_en rising, with the ring enabled with it from zero, to the ring
                                        // within 0.5% of its settled frequency
};

// Read a parameter file. Every key must be there exactly once with the right count of finite numbers,
// except the ring's band curves, of which one or more must be there: a file of fewer bands serves runs
// that stay in them, and oscillator_frequency, oscillator_gain and lock_voltage throw ParameterError for
// a band that the file does not hold.
Parameters load_parameters(const std::string& path);

// Read parameters from text; name is used in messages only.
Parameters parse_parameters(const std::string& text, const std::string& name);

// Multiply every tuning curve by factor (for benches that move the oscillator).
void scale_oscillator(Parameters& parameters, double factor);

// Block equations

// Linear interpolation on an increasing grid, held at the end values outside it.
double interpolate(const std::vector<double>& grid, const std::vector<double>& values, double at);

// Pump up and down current in A at a code (0..31), gain step (0..3) and output voltage.
double pump_up_current(const Parameters& parameters, int code, int step, double volts);
double pump_down_current(const Parameters& parameters, int code, int step, double volts);

// Net charge in C that the pump's DC currents deliver in one comparison of an ideal PFD, at a phase offset
// (feedback minus reference at the PFD's pins): the leading side's pulse lasts the offset plus the skew
// more than the reset pulse.
double pump_ideal_charge(const Parameters& parameters, int code, int step, double volts, double offset_s);

// Charge in C that the pump delivers in one comparison beyond pump_ideal_charge. The bench measures the
// charge per cycle at code 16 in step 0 and step 3; less the ideal charge, that gives the excess at two pump
// currents. The excess grows less than in proportion to the current, so it is taken linear in the current
// through those two points, and in proportion to it below the first. Between the bench's offsets it is
// interpolated linearly. Beyond the first and last offsets it is held at its value there, never extrapolated,
// so that a wider pulse adds only its DC current. Throws ModelError for a table that is not five or more
// increasing offsets with a charge at each.
double pump_excess_charge(const Parameters& parameters, int code, int step, double volts, double offset_s);

// Net charge per comparison in C: pump_ideal_charge plus pump_excess_charge.
double pump_charge_per_cycle(const Parameters& parameters, int code, int step, double volts, double offset_s);

// Span either side of the balance point over which the small-signal gain is fitted, and its fewest points
constexpr double near_lock_span_s = 100e-12;
constexpr std::size_t near_lock_points = 3;

// Small-signal pump gain in A (C per second of phase offset) near lock: the least-squares slope of
// pump_charge_per_cycle at the bench's own offsets within near_lock_span_s of the balance point, the offset
// where the charge is zero and where the loop settles. Throws ModelError when fewer than near_lock_points
// offsets lie there, when the charge has no zero within a reference period, or for a bad table.
double pump_small_signal_current(const Parameters& parameters, int code, int step, double volts);

// Ring frequency in Hz of a band at a control voltage.
double oscillator_frequency(const Parameters& parameters, int band, double vtune);

// Slope of the band's tuning curve in Hz/V at a control voltage (mean of the two segments at a grid point).
double oscillator_gain(const Parameters& parameters, int band, double vtune);

// Control voltage at which a band reaches a frequency, or nothing when the band cannot.
std::optional<double> lock_voltage(const Parameters& parameters, int band, double frequency);

// Third-order loop filter: pump into vctrl with C2, R(step) to the C1 node, R3 to vtune with C3 (plus
// the ring's input), and under preset the C1 node to VP through Rp. Advances by the exact solution of
// the linear network for a constant pump current.
class LoopFilter {
 public:
  explicit LoopFilter(const Parameters& parameters);

  // Advance by seconds with current amps into vctrl.
  void advance(double seconds, double current, int step, bool preset);

  // Put a charge in C onto vctrl at once, on C2.
  void inject(double charge);

  void set_state(double vctrl, double vzero, double vtune);
  double vctrl() const { return state_[0]; }
  double vzero() const { return state_[1]; }
  double vtune() const { return state_[2]; }

 private:
  struct Modes {
    std::array<double, 3> rate;                     // decay rate of each mode, 1/s
    std::array<std::array<double, 3>, 3> to_mode;   // Q^T C^(1/2)
    std::array<std::array<double, 3>, 3> from_mode; // C^(-1/2) Q
    std::array<std::array<double, 3>, 3> drive;     // Q^T C^(-1/2)
  };
  std::array<Modes, 8> modes_;
  std::array<double, 3> state_{};
  double vp_ = 0;
  double rp_ = 0;
  double c2_ = 0;
};

// Filter transimpedance in ohm from pump current to vtune at omega rad/s.
std::complex<double> filter_impedance(const Parameters& parameters, int step, double omega);

// Closed-loop response

struct LoopResponse {
  double bandwidth_hz = 0;   // -3 dB frequency of the reference-to-output phase transfer
  double peaking_db = 0;     // its peak over the DC value
};

// Bandwidth and peaking of H = G / (1 + G) for an open-loop gain G at omega rad/s. Throws ModelError
// when there is no -3 dB point between 1 kHz and 10 GHz.
LoopResponse closed_loop_response(const std::function<std::complex<double>(double omega)>& open_loop);

struct LinearLoop {
  int ratio = 0, band = 0, code = 0, step = 0;
  double lock_voltage_v = 0;
  double oscillator_gain_hz_per_v = 0;
  double pump_current_a = 0;      // mean of the up and down DC currents at the lock voltage
  double pump_small_signal_a = 0; // pump_small_signal_current at the lock voltage
  LoopResponse response;          // with the small-signal gain, as the bandwidth and peaking rows take it
  LoopResponse dc_response;       // the same loop with the DC current in its place
};

// Linear loop at the lock point of a band, at a pump code and gain step.
LinearLoop linear_loop(const Parameters& parameters, int ratio, int band, int code, int step);

// Noise and jitter

// Where a noise source enters the loop, and its unit:
//   oscillator  rad^2/Hz, single-sided phase noise of the free-running ring
//   vtune       V^2/Hz at the ring's control input with the pump's output open
//   pump        A^2/Hz at the pump's output, averaged over the reference cycle
//   input       rad^2/Hz of reference-cycle phase at the PFD's input
enum class NoiseKind { oscillator, vtune, pump, input };

const char* noise_kind_name(NoiseKind kind);

struct NoiseSource {
  NoiseKind kind = NoiseKind::oscillator;
  std::string name;
  std::vector<double> density;   // on NoiseSources::frequency_hz
};

struct NoiseSources {
  std::string file;
  std::vector<double> frequency_hz;
  std::vector<NoiseSource> sources;
};

// Read a noise file: `frequency_hz = ...` first, then one `kind.name = ...` line a source. A missing or
// garbled file, an unknown kind or a source given twice throws ParameterError naming the file and line.
NoiseSources load_noise(const std::string& path);

// Read noise sources from text; name is used in messages only.
NoiseSources parse_noise(const std::string& text, const std::string& name);

// Jitter band
constexpr double jitter_low_hz = 10e3;
constexpr double jitter_high_hz = 31.25e6;

// Density at a frequency, interpolated on log-log axes. A frequency outside the grid throws ModelError.
double noise_density(const std::vector<double>& frequency_hz, const std::vector<double>& density, double at);

// rms jitter in s of a phase-noise density S_phi (rad^2/Hz) integrated from low_hz to high_hz at a
// carrier. The band must lie inside the grid.
double integrated_jitter(const std::vector<double>& frequency_hz, const std::vector<double>& density,
                         double low_hz, double high_hz, double carrier_hz);

// Output phase noise in rad^2/Hz that a source of a kind and density gives at a frequency in a linear loop.
double shaped_noise(const Parameters& parameters, const LinearLoop& loop, NoiseKind kind, double density,
                    double frequency_hz);

struct SourceJitter {
  NoiseKind kind = NoiseKind::oscillator;
  std::string name;
  double jitter_s = 0;
  double share = 0;              // of the total variance, 0 to 1
  std::vector<double> output;    // shaped output phase noise on the integration grid, rad^2/Hz
};

struct JitterEstimate {
  LinearLoop loop;
  double carrier_hz = 0;              // N times the reference
  std::vector<double> frequency_hz;   // integration grid, 200 points a decade over the jitter band
  std::vector<SourceJitter> sources;
  std::vector<double> total;          // sum of the shaped sources, rad^2/Hz
  double jitter_s = 0;
};

// Shape every source by the linear loop at the lock point of a band, code and gain step, and integrate
// over the jitter band. The loop takes the pump's DC current, as in LinearLoop::dc_response. Throws ModelError when the band leaves the noise grid or nothing is integrated.
JitterEstimate jitter_estimate(const NoiseSources& noise, const Parameters& parameters, int ratio, int band,
                               int code, int step);

// Logic

struct LogicInputs {
  bool fb = false, ckosc = false, ref = false;
  bool early = false, late = false, miss = false;
  bool pclk = false, presetn = false, psel = false, penable = false, pwrite = false;
  std::uint8_t paddr = 0, pwdata = 0;
};

struct LogicOutputs {
  std::uint8_t prdata = 0;
  bool bias_en = false;
  std::uint8_t divider = 0;       // {p2, p1, p0, ext}
  std::uint8_t step = 0;
  bool hold = true, test = false, preset = true, lock = false;
  bool pfd_clear = false;          // PFD flip-flops take a low at their next edge
  std::uint8_t band = 4, code = 16;
};

// The gain-control logic seen from its ports. evaluate() applies new inputs and returns the outputs.
class Logic {
 public:
  virtual ~Logic() = default;
  virtual LogicOutputs evaluate(const LogicInputs& inputs) = 0;
};

using LogicFactory = std::function<std::unique_ptr<Logic>()>;

// The Verilated RTL (hualock_logic), with every flop starting at 0.
std::unique_ptr<Logic> make_rtl_logic();

// Ratio of the divider cell for its select bits {p2, p1, p0, ext}.
int divider_ratio(unsigned divider);

// Registers
enum Register : unsigned {
  CTRL = 0x0, STATUS = 0x1, BAND = 0x2, TRIM = 0x3, RULE0 = 0x4, RULE1 = 0x5, RULE2 = 0x6, RULE3 = 0x7,
  PHASE = 0x8, COUNT = 0x9, TRIMDIFF = 0xA, CAL = 0xB   // CAL: code in use [7:3], band in use [2:0]
};

enum class Mode : unsigned { automatic = 0, fixed_low = 1, fixed_high = 2, power_down = 3 };

// CTRL value for a mode and ratio N = 6..9.
unsigned control_word(Mode mode, int ratio, bool restart = false);

// The loop

struct LockEdge {
  double time;
  bool level;
};

struct OutputChange {
  double time;
  LogicOutputs outputs;
};

struct LoopSettings {
  double reference_phase_deg = 0;  // first reference rising edge at phase / 360 of a period after time 0
  double pclk_hz = 50e6;
};

class Loop {
 public:
  // Build a loop held in reset at time 0 with the bias off.
  Loop(const Parameters& parameters, std::unique_ptr<Logic> logic, const LoopSettings& settings = {});
  ~Loop();
  Loop(const Loop&) = delete;
  Loop& operator=(const Loop&) = delete;

  // Release presetn now, then write CTRL for the mode and ratio.
  void start(int ratio, Mode mode = Mode::automatic);
  void set_reset(bool asserted);

  // Register access over the APB port at pclk; each call takes three pclk cycles of simulated time.
  void write_register(unsigned address, unsigned value);
  unsigned read_register(unsigned address);

  // Reference: stop after its present cycle, return on its original grid shifted by phase_deg, or
  // move every later edge earlier by degrees (a phase lead).
  void stop_reference();
  void start_reference(double phase_deg);
  void step_reference_phase(double degrees);
  bool reference_running() const;
  double first_edge_after_restart() const;   // first rising edge after the last start_reference, s
  double next_reference_edge() const;         // next rising edge, s (infinite while stopped)

  void run_until(double time_s);
  void run_for(double seconds) { run_until(time() + seconds); }

  // Run until lock has been high for hold_s, or to limit_s. Returns whether it held.
  bool run_until_locked_for(double hold_s, double limit_s);

  double time() const;
  const LogicOutputs& outputs() const;
  bool lock() const { return outputs().lock; }
  int band() const { return outputs().band; }
  int code() const { return outputs().code; }
  int gain_step() const { return outputs().step; }
  int ratio() const;

  double vctrl() const;
  double vzero() const;
  double vtune() const;
  double oscillator_hz() const;        // 0 while the ring is off
  bool ckosc() const;
  std::uint64_t oscillator_cycles() const;
  double phase_error() const;          // last feedback edge minus its reference edge, s
  // Time that the ring ran with vtune outside the measured tuning grid, where its frequency is held at the
  // curve's end value and its gain at zero, in all and with the trim's test current on
  double extrapolated_s() const;
  double extrapolated_trim_s() const;
  bool early() const;
  bool late() const;
  bool miss() const;

  const std::vector<LockEdge>& lock_edges() const;
  const std::vector<OutputChange>& output_changes() const;

  // Called at every paired reference and feedback edge with the reference edge time and the error.
  void on_phase_error(std::function<void(double reference_time, double error)> callback);

 private:
  struct Impl;
  std::unique_ptr<Impl> impl_;
};

// Measurements

// Last rising edge of lock at or after from, provided lock then stays high to end and for hold_s at
// least. On failure returns nothing and says why.
std::optional<double> final_lock_time(const std::vector<LockEdge>& edges, double from, double end,
                                      double hold_s, std::string* why = nullptr);

// Largest value of the runs that passed, and its index; nothing when any run failed or there are none.
struct Worst {
  double value;
  std::size_t index;
};
std::optional<Worst> worst_of(const std::vector<std::optional<double>>& values);

// Scenarios

struct ColdStartCase {
  int ratio = 0;
  double phase_deg = 0;
  std::optional<double> lock_time_s;   // from the release of reset
  std::string failure;
  int band = -1, code = -1, trim_difference = -1;
  double extrapolated_trim_s = 0;   // see Loop::extrapolated_trim_s
};

// Cold start from the release of reset with the bias off, run for run_s; lock must then hold 2 us.
ColdStartCase cold_start_case(const Parameters& parameters, const LogicFactory& logic, int ratio,
                              double phase_deg, double run_s = 16e-6);

struct RelockCase {
  int ratio = 0;
  double phase_deg = 0;
  std::optional<double> relock_time_s;   // from the first returning reference edge
  std::string failure;
};

// Lock, stop the reference for dropout_s, return it at phase_deg on its old grid and time the relock.
RelockCase relock_case(const Parameters& parameters, const LogicFactory& logic, int ratio,
                       double phase_deg, double dropout_s = 2e-6);

struct PhaseStepTrace {
  double step_time_s = 0;
  std::vector<std::pair<double, double>> errors;   // reference edge time and error, s
  std::string failure;
};

// Lock with band and code overrides in fixed low or high gain, then step the reference phase.
PhaseStepTrace phase_step(const Parameters& parameters, const LogicFactory& logic, int ratio, int band,
                          int code, bool high_gain, double step_deg, double after_s = 4e-6);

// Process CPU time in seconds.
double cpu_seconds();

}  // namespace hualock
