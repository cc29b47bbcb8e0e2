# Hualock

Hualock is an integer-N charge-pump PLL in IHP SG13G2 1.2 V CMOS that multiplies a 62.5 MHz reference by
N = 6 to 9 and delivers four clock phases (0, 90, 180 and 270 degrees) at 375 to 562.5 MHz to a die-to-die
transmit lane group. The oscillator is a four-stage pseudo-differential current-starved ring with an 8-band
capacitor bank, so the ring itself gives the quadrature phases. A fuzzy gain controller counts reference and
feedback edges over windows of eight reference cycles, and the signed difference addresses a 16-entry rule
table whose entry sets the charge-pump gain step: high while the loop is far from lock, low once locked.

```
 ref ─50 ohm─> PFD ──up/dn──> CP (5-bit DAC, gain step, hold, test) ──> LPF (R taps, C1, C2, R3 C3, preset) ──vtune──> VCO ring (8 bands)
                ^  \ early late miss                                                                          │ 8 phases
                │   └──────────────┐                                                                          v
                └─fb─ DIV (three TSPC 2/3, range extension) <── phase 45 ── 8 identical buffers ──> I+ Q+ I- Q- (40 fF each)
                                   v                                              └── phase 135 ──> ckosc
                       Logic (clocked by fb): reference Gray counter and synchroniser, window counters,
                       subtractor, rule table, gain step, lock detector, reference-loss detector
 BIAS (beta multiplier) feeds the ring and the pump
```

## Results

Each figure names the run that made it and its source: the schematic (hand-written transistor netlists with
estimated wire loads, simulated in ngspice), the model (the C++ loop model on the block parameters that the
same bench measured on the schematic at that corner), or an extracted layout (none yet). The open rows are
listed in `signoff/pending`.

Run B is `.ci/run` on a clean clone of commit 76c04c8 with an empty HOME. It calls `make test`, which runs
the loop budget check and ends with `signoff run signoff/hualock.toml` (its `blocks` and `loop` benches at tt,
ss and ff, its `logic` bench and the two planted faults), and its verdict was SIGNOFF OPEN. Run A, the same on
commit f1018da, gave the same figures except the ten-cycle run's, which started differently then (see "How
the loop is verified"), and the CPU. Run C is `make loop-full`.

### Specification rows

| Figure | Specification | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.3 V | at most 375 MHz | 298.2 | 296.8 | 314.3 | schematic | B, blocks |
| Highest frequency, band 7 at 0.9 V | at least 562.5 MHz | 840.6 | 731.4 | 966.4 | schematic | B, blocks |
| Smallest overlap of adjacent bands | at least 8% | 39.2 | 17.0 | 61.9 | schematic | B, blocks |
| Cold start, worst of N = 6 to 9 and 8 reference phases | at most 6.5 us | 5.61 | 6.07 | none (unmet) | model | B, blocks |
| Relock after a 2 us dropout, worst of N = 6 to 9 and 16 return phases | at most 1.2 us | 1.07 | 1.2009 (unmet) | none (unmet) | model | B, blocks |
| Trimmed bandwidth, low gain, N = 6 | 2 to 3 MHz | 2.56 | 2.73 | none (unmet) | model | B, blocks |
| Trimmed bandwidth, low gain, N = 9 | 2 to 3 MHz | 2.70 | 2.85 | 2.58 | model | B, blocks |
| Peaking, low gain, N = 6 | at most 1.5 dB | 0.94 | 0.79 | none (unmet) | model | B, blocks |
| Peaking, low gain, N = 9 | at most 1.5 dB | 0.90 | 0.76 | 1.08 | model | B, blocks |
| Trimmed bandwidth, high gain, N = 6 | 4.5 to 6 MHz | 5.20 | 5.57 | none (unmet) | model | B, blocks |
| Trimmed bandwidth, high gain, N = 9 | 4.5 to 6 MHz | 5.50 | 5.81 | 5.22 | model | B, blocks |
| Reference cycles held in lock at the end of the settling run | at least 16 | 131 | 98 | 154 | schematic, oscillator and divider behavioural | B, loop |
| Static phase error, settling run | at most 100 ps | 8.0 | 11.2 | 0.77 | schematic, oscillator and divider behavioural | B, loop |
| Feedback periods without N = 9 oscillator periods, ten-cycle run | 0 | 0 | 0 | 0 | schematic | B, loop |
| Phase error after ten cycles over its start value, ten-cycle run | at most 0.9 | 0.22 | 3.19 (unmet) | 0.21 | schematic | B, loop |
| Supply power at 562.5 MHz, ten-cycle run | at most 11 mW at tt | 3.08 | 2.76 | 3.59 | schematic | B, loop |
| Overshoot difference, model against settling deck, worse gain mode | at most 20% | 4.9 | 3.8 | 10.1 | model and schematic | B, loop |
| Settling-time difference, model against settling deck, worse gain mode | at most 20% | 13.1 | 21.5 (unmet) | 6.3 | model and schematic | B, loop |

At ff the model's cold start at N = 6 fails: band 0 runs 374.7 MHz at VP, above the 367.2 MHz target, so
calibration raises cal_fail, and the rows that need N = 6 give no figure there (signoff/pending).

### Codes, phase steps and other figures

| Figure | Reference | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| Code that the model's trim chose, N = 6, 7, 8, 9 | 12 or more (Hualock architecture, Blocks and ports) | 17, 18, 17, 18 | 24, 24, 25, 26 | none, 14, 13, 14 | model | B, blocks |
| Trim count difference, smallest over N | 80 or more (design review T5) | 124 | 91 | 109 | model | B, blocks |
| Control voltage of the trim's test step | pump's linear range (design review S4) | 0.805 V | 0.859 V | 0.805 V | schematic | B, blocks |
| VP | 0.4 to 0.45 V (design review T6) | 425 mV | 403 mV | 447 mV | schematic | B, blocks |
| Ten-cycle run: start offset; ring's frequency error around the start; searches before it | 5 degrees (222 ps) | 221 ps; -155 ppm; 2 | 225 ps; -1041 ppm; 2 | 241 ps; -1306 ppm; 2 | schematic | B, loop |
| Phase step, low gain: overshoot, settling deck and model | | 10.6%, 10.4% | 11.0%, 11.4% | 10.7%, 9.7% | schematic; model | B, loop |
| Phase step, low gain: 5% settling, settling deck and model | | 683, 773 ns | 907, 1102 ns | 541, 557 ns | schematic; model | B, loop |
| Phase step, high gain: overshoot, settling deck and model | | 11.4%, 10.8% | 11.7%, 11.6% | 11.7%, 10.5% | schematic; model | B, loop |
| Phase step, high gain: 5% settling, settling deck and model | | 346, 380 ns | 485, 535 ns | 259, 275 ns | schematic; model | B, loop |
| Closed-loop bandwidth, low gain, N = 9, code 18, linear estimate | | 2.46 | 1.88 | 3.06 | schematic | B, blocks |
| Peaking, low gain, N = 9, code 18, linear estimate | | 0.96 | 1.00 | 0.96 | schematic | B, blocks |
| Closed-loop bandwidth, high gain, N = 9, code 18, linear estimate | | 4.99 | 3.81 | 6.20 | schematic | B, blocks |
| Pump up-down mismatch, 0.3 to 0.9 V, code 16 | 5% (Hualock architecture, Blocks and ports) | 0.99 | 1.36 | 1.06 | schematic | B, blocks |
| Charge delivered after the reference stops, before hold | design review R6 | 217 fC | 227 fC | 234 fC | schematic | B, blocks |
| PFD reset pulse | 150 to 250 ps (Hualock architecture, Blocks and ports) | 197 | 248 | 153 | schematic | B, blocks |
| PFD input path skew | design review R4 | 2.0 ps | 3.5 ps | 2.0 ps | schematic | B, blocks |
| Quadrature spacing error, no mismatch | at most 4 degrees with mismatch | 0.16 | 0.12 | 0.09 | schematic | B, blocks |

The logic bench of run B ran 14 cases with 0 failures, and the Icarus reset test left 0 outputs unknown. The loop
budget check of run B (`make budget`) found the budget met at tt: low gain trimmed to 2.56 and 2.70 MHz with
0.94 and 0.90 dB of peaking at N = 6 and 9, codes 17 and 18.

### CPU

Each simulator run's CPU time is taken from its own process (`cpu_<run>_s`), so runs side by side do not
count each other. In run B, with six benches sharing 8 cores:

| Bench | Run | tt | ss | ff |
|---|---|---|---|---|
| blocks | ring with its buffers, 8 bands | 564 | 485 | 642 |
| blocks | divider | 275 | 248 | 300 |
| blocks | PFD | 211 | 168 | 184 |
| blocks | PFD and pump, reference stopped | 140 | 138 | 131 |
| blocks | pump | 58 | 62 | 66 |
| blocks | filter | 26 | 28 | 29 |
| blocks | pump in hold | 5 | 4 | 5 |
| blocks | bias | 5 | 5 | 4 |
| blocks | buffer | 2 | 2 | 2 |
| blocks | loop model, all rows | 1.4 | 1.4 | 1.4 |
| blocks | **total** (`cpu_total_s`) | 1288 | 1141 | 1365 |
| loop | block benches for the model (ring, divider, PFD, pump, filter, bias) | 1109 | 978 | 1208 |
| loop | settling run, 3 us | 2190 | 2178 | 2077 |
| loop | ten-cycle run with its two start-voltage searches | 1818 | 1494 | 2068 |
| loop | phase step, low gain, settling deck (1.55 us) | 1076 | 1023 | 1144 |
| loop | phase step, high gain, settling deck (1.34 us) | 928 | 871 | 946 |
| loop | model phase steps, both gains | 0.02 | 0.04 | 0.03 |
| loop | **total** (`cpu_total_s`) | 7122 | 6545 | 7443 |

The logic bench took 3.5 s and the loop budget check 75 s. The benches together took 416 CPU-minutes, and the
whole of run B 423 CPU-minutes and 65 minutes, over the plan's 240 CPU-minutes and 30 minutes
(signoff/pending, `cpu-budget`). Run B simulates less than run A (393 CPU-minutes for the benches, 62
minutes): two start-voltage searches at tt and one at ss fewer, and 0.4 us less of the settling deck a corner
in the phase steps. But the machine ran slower: the settling run, the same deck in both runs, took 2190,
2178 and 2077 s against 1749, 1740 and 1647 s in run A, 25% more. The same run on commit 99fb08e, with the
same figures as run A, took 472 CPU-minutes for the benches and 77 minutes.

The model's own runs take about 1.4 s of CPU a corner for all its rows. `make benchmark` (`scripts/benchmark
--loop-log` on run A's loop log at tt, with `tests/cases/typical.params`) gave 1226 us of simulated loop time
per CPU second for the model against 0.0017 us per CPU second for the settling run, a ratio of about 710,000
(earlier runs of the same command gave 1052 and 1296 us per CPU second for the model).

The tuning curves of the eight bands at tt are plotted in `doc/plots/tuning_tt.png`, the settling run at tt
in `doc/plots/lock_tt.png`, and the phase steps of the settling deck and the model at tt in
`doc/plots/step_tt.png`. They are generated by `scripts/plots` from the logs and traces of run A
(`scripts/plots --blocks-log build/signoff/hualock/spec/blocks/tt/command.log --settle-data
build/signoff/hualock/spec/loop/tt/loop_settle.txt --step-folder build/signoff/hualock/spec/loop/tt --run ...`),
which needs matplotlib.

## Tools

You need these on the PATH: `signoff` (the sign-off command, see `signoff help`), ngspice 45, Verilator 5,
Icarus Verilog, `make`, `g++` with C++17, and Python 3 with NumPy and pytest, and the IHP SG13G2 kit under
`$PDK_ROOT/ihp-sg13g2`. The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that every failure is on the open-items list in `signoff/pending`.

## Commands

Run every test and the sign-off of every configuration in `signoff/` (this is what CI runs):

    make test

Run the loop bench at the typical corner (the blocks that the model reads, the settling run, the ten-cycle
transistor run and the phase steps of the settling deck and the model):

    make loop

| Target | What it does |
|---|---|
| `make model` | Builds the C++17 loop model, its command line `build/model/hualock-model` and the logic bench `build/model/hualock-logic-bench` |
| `make cosim` | Builds the logic for ngspice's d_cosim |
| `make logic-check` | The logic bench around the model and the Icarus reset test (the `logic` bench of the sign-off) |
| `make reset-test` | The Icarus reset test of the whole logic with its register block |
| `make logic-bench` | The RTL testbench of the logic in Verilator |
| `make unit-test` | The Python unit tests and the model's own tests |
| `make budget` | The plan's loop budget at tt: the pump and filter benches, then the model's trim and low-gain bandwidth on them with the rest of a whole tt run (`tests/cases/tt.params`) |
| `make benchmark` | The model's simulated time per CPU second beside the settling run's, from the last loop bench log |
| `make lint` | Verilator lint of the logic |
| `make tables` | Regenerates the gm/ID and delay tables in `tables/` |
| `make loop-full` | The whole transistor loop at the typical corner (about 70 minutes of CPU time) |

## The loop model as a library

The chip team can link the loop model and run its own scenarios: cold starts, dropouts, phase steps and
register traffic, on the block parameters of any corner. `model/README.md` describes the header
`model/include/hualock/model.hpp`, the library `build/model/libhualock-model.a`, the parameter file and the
command line (`hualock-model --parameters FILE all`, `phase-step`, `benchmark`). The gain-control logic in the
model is the RTL in `rtl/`, Verilated, and the analog blocks follow a parameter file that the `blocks` and
`loop` benches write in their run folders from the blocks they have just measured (`hualock.params`).
`tests/cases/typical.params` is a hand-written test input near tt, for trying the model without a
simulator; the logic bench runs on it. `tests/cases/tt.params` is the parameter file of a whole tt run, for the loop
budget check.

## Registers

`doc/registers.rst` gives the APB register map with reset values and access, and the scheme of each crossing
from the `pclk` domain into the `fb` domain.

## How the loop is verified

The `blocks` bench (`scripts/characterise blocks`) runs every block's testbench in `benches/` at the corner
that signoff gives and prints the oscillator range and band overlap from the ring with its eight buffers, and
a linear estimate of the untrimmed closed-loop bandwidth and peaking. It then writes the block parameters of
that corner (`hualock.params` in its run folder) and runs the loop model on them, which prints the rows of
the plan's "Model" table: cold start and relock (worst of N = 6 to 9 and of 8 start or 16 return phases),
and the bandwidth and peaking in low and high gain at N = 6 and 9 with the code that the model's own trim
chose (`code_n6`, `code_n9`).

The `loop` bench (`scripts/characterise loop`) measures the blocks that the model reads (ring, divider, PFD,
pump, filter and bias), takes the band that the 16 N - 2 search rule keeps at VP (0.4 V) and its tuning
curve from the ring bench, writes the parameter file and then runs these side by side:

| Run | Blocks on transistors | Behavioural | Logic | Figures |
|---|---|---|---|---|
| Settling run, 3 us | PFD, pump, filter, bias, kit buffers | oscillator and divider, fitted to the ring's tuning curve at the corner | d_cosim (Verilator), automatic gain, band and code overridden | `lock_cycles`, `phase_error_ps` |
| Ten-cycle run | every analog block | none | steady lock outputs from sources through kit buffers | `count_errors`, `correction_ratio`, `power_mw` |
| Phase steps, low and high gain | as the settling run | as the settling run | d_cosim, fixed low or fixed high gain | `overshoot_<gain>_spice_pct`, `settling_<gain>_spice_ns` |
| Model phase steps | none | the model on the bench's own parameter file | Verilated RTL, fixed low or fixed high gain | `overshoot_<gain>_model_pct`, `settling_<gain>_model_ns`, `overshoot_error_pct`, `settling_error_pct` |

The settling run starts from the band that the search rule keeps, code 18 (the code that the trim picks at
tt and N = 9) and the filter preset to VP, with the logic in automatic gain. The phase steps start in lock at
N = 9 with vctrl held at the lock voltage for the first 120 ns, and move the reference 30 degrees earlier
at reference edge 22 (low gain) or 40 (high gain), and run 1.2 us (low gain) or 0.7 us (high gain) past the step. The overshoot is the error's excursion past zero and the
settling time the last time it lies outside 5% of the step; the agreement rows give the worse gain mode's
difference in percent of the settling deck's figure. When a phase step cannot be measured, the bench says
why and prints the other rows, and the two agreement rows are left unmeasured.

The ten-cycle run starts at N = 9 with the control voltage that up to two short searches on the same
transistor deck find for 562.5 MHz (the second where the ring bench's slope points; unless one lands within
100 ppm, the run goes to the voltage that the two predict), and with the reference 5 degrees ahead of the
feedback: the deck times its first reference edge from its own first feedback edge after 160 ns, one
reference period later less the offset. It prints the ring's mean frequency over the two feedback periods
around that edge as `start_frequency_error_ppm` (the ring's period still wanders by some 0.1% from one feedback
period to the next at 160 ns). The whole transistor deck has no
reliable operating point (the TSPC divider and the idle preset ladder float at DC), so it starts from the
operating point of the same deck without its ring, buffers and divider, which start from zero. A
transmission gate in the testbench holds vctrl for the first 150 ns while the ring settles. The power figure
is the supply power of every analog block and the kit buffers over the last four reference cycles. It does
not include the logic, which runs in d_cosim.

`make budget` (`scripts/characterise budget --corner tt`) is a short check of the loop filter and pump
against the plan's "Loop budget": it runs the pump and filter benches at tt (about 80 s of CPU), writes a
parameter file with their figures and the oscillator, divider, phase detector and bias of a whole tt run
(`tests/cases/tt.params`, copied from a loop bench's run folder), and runs the model's trim and bandwidth
scenario on it. It fails when the trimmed low-gain bandwidth at N = 6 or 9 lies more than 13% from 2.6 MHz,
its peaking exceeds 1.0 dB, or a trimmed code is under 12. `make test` runs it.

Two faults are planted by the sign-off in a copy of the project (`[[fault]]` in `signoff/hualock.toml`, patches
in `tests/faults/`): `trim_rounds_down` (the trim rounds its code down, caught by the logic bench) and
`c1_plate_missing` (one of the four plates of the filter's C1 left out, which raises the trimmed low-gain
peaking at N = 9 from 0.90 to 1.17 dB and is caught by `make budget`; figures from the clean and planted
runs of the check in the sign-off's fault check of run B).

The `logic` bench (`scripts/logic-check`) runs the logic bench around the model (the Verilated RTL in the
event-driven loop on `tests/cases/typical.params`, 14 self-checking scenarios, `failures` and `cases`) and
the Icarus reset test of the whole logic with its register block (`reset_unknowns`).

## The whole transistor loop

`make loop-full` (run C) runs every analog block on transistors with the logic in d_cosim, at tt and N = 9,
from the preset state (band 6 from the search rule, code 9, filter at VP), for 1.6 us. It was run before the
pump's code unit was halved, so its code 9 gave the 14 uA that code 18 gives now. It took 4076 s of CPU
time. The loop locked and held lock for the last 37 reference cycles, each with nine oscillator periods in its
feedback period and a phase error under 0.5 ns. The mean phase error over the last 16 cycles was 188 ps, which is not yet a static
figure: the error was still falling by about a fifth every six cycles, as it did at the same time in the
settling run of the sign-off run of the same revision (148 ps at 1.6 us, 9.3 ps at 3 us). The supply power over the last four
cycles was 3.08 mW. The deck starts from zero (uic) with the filter's and the pump's tracking nodes at VP,
because the whole deck has no reliable operating point.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One block a file, hand-written SPICE subcircuits |
| `benches/` | ngspice testbenches of the blocks, the loop decks, and the behavioural models of the development loop |
| `rtl/` | Gain-control logic, sequencer, calibration and APB register block in SystemVerilog, and the d_cosim wrapper |
| `tb/` | RTL testbench of the logic and the Icarus reset test |
| `model/` | The C++17 loop model: library, header, command line, logic bench around it and its tests |
| `scripts/` | `characterise`, `parameters.py` (the model's parameter file), `logic-check`, `reset-test`, `benchmark`, `plots`, `tables`, `logic-bench` and the measurement library |
| `tables/` | gm/ID and delay tables, generated by `scripts/tables` |
| `signoff/` | Sign-off configuration, the locked limits and the open-items list |
| `doc/` | Design review, register map and design failure notes |
| `tests/` | Unit tests of the scripts and measurements; test inputs in `cases/`, planted faults in `faults/` |
