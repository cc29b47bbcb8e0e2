# Hualock loop model

The model simulates the whole Hualock loop from the release of reset to lock and beyond, fast enough to
sweep every divider ratio and reference phase at every corner. The gain-control logic is the project's
own RTL, Verilated from `rtl/` and linked in, so the model runs exactly the calibration, gain control
and lock detection of the chip. The analog blocks are event-driven and follow the figures that the block
benches measure at one corner, read from a parameter file.

| Block | Model |
|---|---|
| Reference | 62.5 MHz rising and falling edges on a grid with a chosen start phase. It can stop after its present cycle, return on its grid at any phase, or step its phase. |
| PFD | Up and down set by the reference and feedback edges (feedback delayed by the measured skew) and reset together after the measured reset pulse. `early` and `late` are sampled one window after the reference and feedback edges. `miss` samples a down pulse still set at the next feedback edge while lock is high, after the measured delay less one reference period. |
| Pump | Up and down currents of the code and gain step at the present vctrl, interpolated on the measured curves and held at their end values outside them, except that the down source stops at 0 V and the up source at the supply. At each PFD reset the measured charge beyond those DC currents is put onto vctrl (see "Charge per cycle"). `hold`, or the PFD's `miss` through the top level's OR gate, turns both off, and `test` turns the up source on and overrides both. The magnitude of the measured leakage is drawn from vctrl while the pump is held. |
| Filter | C2 on vctrl, R of the gain step to C1, R3 to vtune with C3 and the ring's input. Under `preset` the C1 node goes to VP through Rp. Between events the network advances by its exact solution for a constant pump current. |
| Oscillator | Phase integrates the tuning curve of the present band at vtune, interpolated linearly and held at the end values outside the grid. Its own edges drive `ckosc`. |
| Divider | One feedback edge every N oscillator periods, after the measured delay, with N decoded from the logic's `divider` output. |
| Bias and ring start | `bias_en` enables the bias and the ring together. The pump starts the bias start time after `bias_en` rises, and the ring starts at its settled frequency the ring start time after it, or with the bias if the bias is later. A wake from power-down is the same start. |

The pump current is taken at the start of each interval, so intervals are cut to 50 ps while a pump pulse
flows and to 2 ns otherwise. The register port runs at a 50 MHz `pclk`.

## Building and testing

You need `make`, `g++` with C++17 and Verilator 5. From the repository root:

    make -C model          # build/model/hualock-model, hualock-logic-bench and libhualock-model.a
    make -C model test     # unit tests and command-line checks, well under a minute
    make -C model run-bench

The library is `build/model/libhualock-model.a`. Link it together with
`build/model/verilated/Vhualock_logic__ALL.a`, `build/model/verilated/libverilated.a` and `-pthread`, and
include `model/include/hualock/model.hpp`.

## Library

A cold start at N = 9 reads as follows.

```cpp
#include "hualock/model.hpp"

hualock::Parameters parameters = hualock::load_parameters("tests/cases/typical.params");
hualock::Loop loop(parameters, hualock::make_rtl_logic());
loop.start(9);                                   // release presetn, write CTRL
loop.run_until(16e-6);
double locked = loop.lock_edges().back().time;   // s
unsigned status = loop.read_register(hualock::STATUS);
```

| Call | Purpose |
|---|---|
| `load_parameters(path)` | Read and check a parameter file |
| `Loop(parameters, logic, settings)` | Build a loop held in reset at time 0 (settings: reference start phase, pclk) |
| `start(ratio, mode)`, `set_reset(asserted)` | Release reset and program CTRL, or drive presetn |
| `write_register`, `read_register` | APB transfers of three pclk cycles |
| `stop_reference`, `start_reference(phase)`, `step_reference_phase(degrees)` | Reference dropouts and phase steps |
| `run_until(t)`, `run_for(dt)`, `run_until_locked_for(hold, limit)` | Advance the simulation (s) |
| `lock`, `band`, `code`, `gain_step`, `outputs` | Logic outputs now |
| `vctrl`, `vzero`, `vtune`, `oscillator_hz`, `phase_error` | Analog state now (V, Hz, s) |
| `lock_edges`, `output_changes`, `on_phase_error` | Records of lock, of every output change and of each paired reference and feedback edge |
| `linear_loop(parameters, ratio, band, code, step)` | Bandwidth and peaking at the lock point of a band, on the pump's small-signal gain near lock (`response`) and on its DC current (`dc_response`) |
| `pump_charge_per_cycle`, `pump_excess_charge`, `pump_small_signal_current` | The pump's charge per comparison at a code, step, vctrl and phase offset, its share beyond the DC currents, and its small-signal gain near lock |
| `cold_start_case`, `relock_case`, `phase_step` | The scenarios of the command line, one case each |
| `load_noise(path)` | Read and check a noise file |
| `jitter_estimate(noise, parameters, ratio, band, code, step)` | Jitter of each source and of their sum in the linear loop at the lock point of a band |
| `shaped_noise`, `integrated_jitter` | Output phase noise of one source at one frequency, and rms jitter of a tabulated phase-noise spectrum |

Every scenario takes a logic factory, so you can run it with your own `Logic` in place of the RTL.
Parameter errors throw `ParameterError` and run errors throw `ModelError`.

## Command line

    build/model/hualock-model --parameters FILE SCENARIO [options]

Each scenario prints `name = value` lines on standard output and its progress on standard error. A figure
whose run fails is not printed, and the exit status is then 1. Errors in the parameters or the command
line exit with 2.

| Scenario | Figures |
|---|---|
| `cold-start` | `cold_lock_us`, the worst of N = 6 to 9 and eight reference start phases, and for each N `cold_lock_nN_us`, `band_nN`, `code_nN` and `trim_diff_nN` (the trim's count difference, from the run at phase 0) |
| `relock` | `relock_us`, the worst of N = 6 to 9 and 16 return phases, and `relock_nN_us` |
| `bandwidth` | `band_n6`, `code_n6`, `band_n9`, `code_n9` and for N = 6 and 9 `bw_low_nN_mhz`, `peaking_low_nN_db`, `bw_high_nN_mhz`, `peaking_high_nN_db`, with `vlock_nN_v`, `kvco_nN_mhz_per_v`, the small-signal gain over the DC current `pump_gain_near_lock_low_nN` and `pump_gain_near_lock_high_nN`, and the same loops on the DC current `bw_low_dc_nN_mhz`, `peaking_low_dc_nN_db`, `bw_high_dc_nN_mhz` and `peaking_high_dc_nN_db` |
| `all` | The three above |
| `linear` | `--ratio N --band B --code C` prints the figures of `bandwidth` for the linear loop at that band and code, without the `_nN` in their names: `vlock_v`, `kvco_mhz_per_v`, `bw_low_mhz`, `peaking_low_db`, `bw_high_mhz`, `peaking_high_db`, `pump_gain_near_lock_low`, `pump_gain_near_lock_high`, `bw_low_dc_mhz`, `peaking_low_dc_db`, `bw_high_dc_mhz` and `peaking_high_dc_db`. A band that cannot reach N times the reference is a failed run. |
| `phase-step` | `--gain low\|high --ratio N --band B --code C --trace FILE [--step-deg 30] [--after-us 4]` writes one line `time_s error_s` per reference edge (feedback edge minus reference edge), and prints `step_time_s` |
| `jitter` | `--noise FILE [--ratio 9] [--spectra FILE]` prints `band_nN`, `code_nN`, `kvco_jitter_mhz_per_v`, `bw_jitter_mhz`, `jitter_ps` and for each source `jitter_<name>_ps` and `jitter_<name>_pct`. `--spectra` writes the shaped output phase noise of each source and the total. |
| `benchmark` | `simulated_us_per_cpu_s` over 200 us of a cold start at N = 9, from the process's own CPU time |

The figures are defined as follows.

- Cold start runs 16 us from the release of reset with the bias and the ring off. The figure is the last
  rising edge of lock, and lock must then stay high for 2 us to the end of the run.
- Relock starts from a cold start that has held lock for 2 us. The reference stops after its present cycle
  for 2 us and returns on its old grid at the return phase. The figure runs from the first returning edge
  to the last rising edge of lock, which must then stay high for 2 us. The run fails if lock never fell or
  the band or code changed.
- Bandwidth and peaking come from the closed-loop transfer from reference phase to output phase, at the
  band and code that the model's own trim chose in the cold start at phase 0, the oscillator gain at the
  lock point of that band and the pump's small-signal gain near lock there, at gain step 0 (low) and 3
  (high). The `_dc` figures are the same loops with the mean of the up and down DC currents in place of the
  small-signal gain. The trim itself counts with the test current, so it sets the DC loop, not the
  small-signal one.
- The linear loop takes the band and code from the command line instead of a trim, so you can run a code
  trimmed on one parameter file against another, for example one measured at the other temperature
  extreme.
- Jitter is the rms time jitter of the output clock from 10 kHz to 31.25 MHz, at the band and code that the
  model's own trim chose in the cold start at phase 0 and at gain step 0, where the loop sits in lock, with
  the pump's DC current (`bw_jitter_mhz` is that loop's bandwidth, equal to `bw_low_dc_nN_mhz`). Each
  source is shaped by the loop as given under "Noise file" and integrated on 200 points a decade, and its
  share is its part of the total variance. The figure is an estimate, because ngspice has no periodic noise
  analysis and its devices are silent in a transient, so the sources come from the ring's impulse
  sensitivity and from `.noise` of the block benches. A failed cold start is a failed run.
- The phase step starts with band and code overrides in fixed low or high gain, waits for 3 us of lock,
  records 16 reference cycles and then moves the reference edges earlier by the step.

## Parameter file

One `key = value [value ...]` per line, in SI units, with `#` starting a comment. Every key must appear
exactly once with the right count of finite numbers, but for the band curves, of which one or more must be
there. A missing, repeated, unknown or garbled key stops the model with a message that names the file, the
line and the key. A file of fewer bands serves the runs that stay in them (the loop bench's holds the band
that the search keeps and band 4, in which the sequencer wakes): a run that reaches a band the file does
not hold stops the model with exit status 2 and names the file and the band.

| Key | Values | Meaning |
|---|---|---|
| `fref_hz`, `vdd_v` | 1 each | Reference frequency and supply |
| `pump_vout_v` | 13 | Output-voltage grid of the pump curves, increasing |
| `pump_up_a`, `pump_down_a` | 13 each | Up and down current at code 16 and step 0 on that grid |
| `pump_bit_a` | 5 | Up current of codes 1, 2, 4, 8 and 16 alone at step 0 and 0.6 V |
| `pump_step_gain` | 4 | Current at steps 0 to 3 over step 0, the first being 1 |
| `pump_leak_a` | 1 | Output leakage with hold high, drawn from vctrl whatever its sign |
| `pump_charge_v` | 1 | vctrl held by the charge-per-cycle bench, at code 16 |
| `pump_charge_offset_s` | 5 or more | Phase offsets of that bench (feedback minus reference at the PFD's pins), increasing |
| `pump_charge_low_c`, `pump_charge_high_c` | as many as the offsets | Net charge into vctrl per reference cycle at each offset, in step 0 and step 3 |
| `filter_r_ohm` | 4 | Zero resistor at steps 0 to 3 |
| `filter_c1_f`, `filter_c2_f`, `filter_r3_ohm`, `filter_c3_f` | 1 each | Filter elements |
| `filter_vp_v`, `filter_rp_ohm` | 1 each | Preset voltage and the resistance of its path |
| `pfd_reset_s`, `pfd_skew_s` | 1 each | Reset pulse, and fb path delay minus reference path delay |
| `pfd_window_s` | 2 | Early and late thresholds |
| `pfd_miss_s` | 1 | Missing reference edge to `miss`, with fb at the reference period (one period or more) |
| `osc_vtune_v` | 9 | Control-voltage grid of the tuning curves, increasing; the ring bench gives 0.1, 0.3 to 0.9 and 1.1 V, the pump's whole output range |
| `osc_band0_hz` to `osc_band7_hz` | 9 each, one band or more | Ring frequency of each band on that grid |
| `osc_input_f` | 1 | Ring's vtune input capacitance, added to C3 |
| `div_delay_s` | 1 | Divider delay |
| `bias_start_s` | 1 | From the rise of `bias_en` to the bias, and so the pump, ready |
| `ring_start_s` | 1 | From the joint rise of the bias and ring enables (`bias_en`), both from zero, to the ring within 0.5% of its settled frequency |

The pump current is the sum of `pump_bit_a` over the set bits of the code, times the step gain, times the
up (or down) curve at vctrl over the up curve at 0.6 V.

## Charge per cycle

The ideal PFD's charge per comparison is the up current times the up pulse less the down current times the
down pulse, each pulse being the reset pulse plus the time by which its side's edge comes first. The bench's tables less that ideal
charge at code 16 give the excess charge in step 0 and step 3. The model takes the excess linear in the
pump's total current through those two points and in proportion to it below the first, and interpolates it
linearly between the bench's offsets. Beyond the first and the last offset the excess is held at its value
there and never extrapolated, so a wider pulse adds its DC current alone.

The small-signal gain near lock is the least-squares slope of the whole charge per cycle (ideal plus excess,
at the code, step and vctrl of the loop) against the offset, fitted at the bench's own offsets within 100 ps
of the balance point, the offset where the charge is zero and where the loop settles. At least 3 offsets
must lie there, or the linear loop stops with an error. A table of 9 points at 45 ps leaves 4 or 5 of them,
and one of 11 points at 20 ps over -100 to +100 ps leaves 9 to 11. The three lists must have the same length
and the offsets must increase, or the parameter file is refused.

## Noise file

The jitter scenario reads the noise sources from a file of the same `key = values` form, with `#` starting a
comment. `scripts/noise.py` writes and reads it. The first key is `frequency_hz = f1 f2 ...`, positive and
rising (the benches use 1 kHz to 100 MHz, ten points a decade). Every other line is one source,
`kind.name = d1 d2 ...`, with a finite, non-negative density at each frequency. The name must start with a
lowercase letter and hold only lowercase letters, digits and underscores, and it names the source's figures,
so it must not repeat under another kind. A missing file, a garbled line, an unknown kind or a source given
twice stops the model with a message that names the file and the line.

The kind says where the source enters the loop. With the open-loop gain G = Icp Z(s) Kvco / (N s), where Z is
the filter's transimpedance to vtune at the gain step, Kvco is in Hz/V and s = j 2 pi f, each kind is shaped
to output phase noise as follows.

| Kind | Density | Output phase noise |
|---|---|---|
| `oscillator` | rad^2/Hz, single-sided phase noise S_phi = 2 L(f) of the free-running ring at its 562.5 MHz point | S \|1 / (1 + G)\|^2 |
| `vtune` | V^2/Hz at the ring's control input, with the pump's output open | S (Kvco / f)^2 \|1 / (1 + G)\|^2 |
| `pump` | A^2/Hz at the pump's output, averaged over the reference cycle | S (Kvco \|Z\| / f)^2 \|1 / (1 + G)\|^2 |
| `input` | rad^2/Hz of reference-cycle phase at the PFD's input | S N^2 \|G / (1 + G)\|^2 |

The densities are interpolated on log-log axes between grid points, and the jitter band must lie inside the
grid, because a density is never extrapolated. The jitter is sqrt(integral S df) / (2 pi N fref), and the carrier
N fref is 562.5 MHz at N = 9. The `oscillator` and `vtune` sources describe the ring at 562.5 MHz, so another
ratio needs a noise file measured at its own frequency. The spectra file starts with a line of column names
(`frequency_hz`, one `kind.name` a source, and `total`), and each following line gives the output phase noise
in rad^2/Hz at one frequency of the integration grid.

## Logic bench

`build/model/hualock-logic-bench --parameters FILE` closes the logic's loops around the model and checks
it case by case. Each case prints its checks as it runs, and the bench ends with `cases = N`,
`failures = M` and one `missed:` line for each case that failed. It exits with 1 when a case failed.

| Case | Passes when |
|---|---|
| Cold start at N = 6 and at N = 9 | Lock within 6.5 us holds 2 us, one calibration without retry, the band runs at or below N fref at VP and the next band up fails the search rule, and the code follows the trim formula |
| Two restarts | Each restart drops lock, repeats calibration and gives the same band and code |
| Change of N from 6 to 9 | Lock within 6.5 us of the write, 576 oscillator cycles in 64 reference cycles |
| 2 us dropout in lock | Pump held and lock low through the dropout, band and code held, relock within 1.2 us |
| Dropouts inside every calibration count | Dropouts of 2 us and 0.1 us starting every 64 ns through calibration hand over the same band and code as the undisturbed run, with one calibration, and lock. This runs at N = 6, and at N = 9 with the ring at 0.854 of its frequency so that every search step keeps its band. |
| Band-edge sweep | The ring moved in 0.5% steps across the band 6 to 7 edge at N = 9, at four start phases: the kept band runs at or below N fref at VP, the trim is within 5% of the ideal one and its code is the rounded trim |
| Ring too slow in every band, ring 25% fast at N = 6 | `cal_fail` within 7 us, exactly one retry, `cal_fail` held with `cal_done` low, pump held, no lock |
| Fixed low gain, fixed high gain | Lock with the gain step at 0 or 3 throughout |
| Power-down and wake | Bias and ring off, lock low and STATUS cleared in power-down, then lock within 6.5 us of wake with the same band and code |
| Overrides cleared in power-down, after four and after five transfers | Lock on band and trim overrides one band and four codes from the calibrated ones, power down, clear both overrides and wake: one band search and trim, the first handover at the calibrated band and code, `cal_done` high and `cal_fail` low. The two runs leave the register crossing's request at both levels at power-down. |
| Two restart writes inside one transfer | On a 200 MHz bus, a PHASE write and two restart writes within 45 ns give exactly one rise of preset and one trim, then lock at the same band and code |
| Registers | Reset values, write and read-back of every writable field, read-only registers unchanged by writes, the restart bit clearing itself and CAL matching the band and code in use |

A dropout can only lengthen a count, so it changes the result only at a search step whose band would
otherwise pass. That is why the dropout case also runs with a ring that keeps its band at every step.
