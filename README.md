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
estimated wire loads), the model, or an extracted layout. No figure here comes from the model or from a layout
yet, since neither is built. The open rows are listed in `signoff/pending`.

Run A is `make test` on a clean clone of this revision with an empty HOME, which runs
`signoff run signoff/hualock.toml` (its `blocks` and `loop` benches at tt, ss and ff). Run C is
`make loop-full`. Every figure is from the schematic.

| Figure | Specification | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.3 V | at most 375 MHz | 298.2 | 296.7 | 314.1 | A, blocks |
| Highest frequency, band 7 at 0.9 V | at least 562.5 MHz | 840.7 | 731.3 | 966.5 | A, blocks |
| Smallest overlap of adjacent bands | at least 8% | 39.3 | 17.0 | 62.0 | A, blocks |
| Reference cycles held in lock at the end of the settling run | at least 16 | 126 | 97 | 158 | A, loop |
| Static phase error, settling run | at most 100 ps | 9.3 | 11.4 | 0.03 | A, loop |
| Feedback periods without N = 9 oscillator periods, ten-cycle run | 0 | 0 | 0 | 0 | A, loop |
| Phase error after ten cycles over its start value, ten-cycle run | at most 0.9 | 1.37 (unmet) | 16.8 (unmet) | 0.25 | A, loop |
| Supply power at 562.5 MHz, ten-cycle run | at most 11 mW at tt | 3.08 | 2.81 | 3.59 | A, loop |
| Closed-loop bandwidth, low gain, N = 9, untrimmed, linear estimate | 2 to 3 MHz after trim | 2.43 | 1.86 | 3.03 | A, blocks |
| Peaking, low gain, N = 9, untrimmed, linear estimate | at most 1.5 dB after trim | 0.96 | 1.00 | 0.96 | A, blocks |
| Closed-loop bandwidth, high gain, N = 9, untrimmed, linear estimate | 4.5 to 6 MHz after trim | 4.87 | 3.65 | 6.06 | A, blocks |
| Pump up-down mismatch, 0.3 to 0.9 V, code 16 | 5% (Hualock architecture, Blocks and ports) | 0.92 | 1.40 | 0.85 | A, blocks |
| Charge delivered after the reference stops, before hold | design review R6 | 216 fC | 225 fC | 234 fC | A, blocks |
| PFD reset pulse | 150 to 250 ps (Hualock architecture, Blocks and ports) | 197 | 248 | 153 | A, blocks |
| PFD input path skew | design review R4 | 2.0 ps | 3.5 ps | 2.0 ps | A, blocks |
| Quadrature spacing error, no mismatch | at most 4 degrees with mismatch | 0.19 | 0.12 | 0.14 | A, blocks |

The CPU time of each run is printed by the benches (`cpu_*_s`): in run A the settling run took 1222 to
1320 s a corner, the ten-cycle run 413 to 480 s, and the block benches 330 to 376 s. The whole of run A took
about 20 minutes on 8 cores.

The linear estimate takes the pump current at the preset code 9, the filter's measured resistance and C1,
and the ring's gain at 562.5 MHz. The bandwidth rows of the specification hold after the gain trim, which is
not built yet, so these figures show the untrimmed spread only. The whole transistor loop (run C) is reported
in the section on the loop below.

## Tools

You need these on the PATH: `signoff` (the sign-off command, see `signoff help`), ngspice 45, Verilator 5,
Icarus Verilog and Python 3 with NumPy and pytest, and the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`.
The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
that every failure is on the open-items list in `signoff/pending`.

## Commands

Run the loop at the typical corner (the settling run and the ten-cycle transistor run):

    make loop

Run every test and the sign-off of every configuration in `signoff/` (this is what CI runs):

    make test

Other targets: `make tables` regenerates the gm/ID and delay tables in `tables/`, `make cosim` builds the
logic for ngspice's d_cosim, `make lint` lints the logic, `make logic-bench` runs the logic bench and
`make loop-full` runs the whole transistor loop at the typical corner (about 70 minutes of CPU time).

## How the loop is verified

The `blocks` bench (`scripts/characterise blocks`) runs every block's testbench in `benches/` at the corner
that signoff gives and prints the oscillator range and band overlap from the ring with its eight buffers,
and a linear estimate of the closed-loop bandwidth and peaking from the measured pump current, filter and
oscillator gain.

The `loop` bench (`scripts/characterise loop`) runs two closed loops at each corner, because the whole
transistor loop takes far longer than a CI corner allows.

| Run | Blocks on transistors | Behavioural | Logic | Figures |
|---|---|---|---|---|
| Settling run | PFD, pump, filter, bias, kit buffers | oscillator and divider, fitted to the ring's tuning curve at the corner | d_cosim (Verilator) | `lock_cycles`, `phase_error_ps` |
| Ten-cycle run | every analog block | none | steady lock outputs from sources through kit buffers | `count_errors`, `correction_ratio`, `power_mw` |

The settling run starts from the band that the 16 N - 2 search rule keeps on the transistor ring at VP
(0.4 V), code 9 and the filter preset to VP, with the logic in automatic gain, and runs 3 us. The preset
code is 9 (14 uA) rather than the loop budget's 16, because the ring's gain near 562.5 MHz is about 0.8 f per
volt against the budget's 0.45.

The ten-cycle run starts at N = 9 with the control voltage that a short search on the same transistor deck
finds for 562.5 MHz, and the reference 5 degrees ahead of the feedback. The whole transistor deck has no
reliable operating point (the TSPC divider and the idle preset ladder float at DC), so it starts from the
operating point of the same deck without its ring, buffers and divider, which start from zero, and a
transmission gate in the testbench holds vctrl until the ring has started. The power figure is the supply power of every analog block and the kit
buffers over the last four reference cycles. It does not include the logic, which runs in d_cosim.

## The whole transistor loop

`make loop-full` (run C) runs every analog block on transistors with the logic in d_cosim, at tt and N = 9,
from the preset state (band 6 from the search rule, code 9, filter at VP), for 1.6 us. It took 4076 s of CPU
time. The loop locked and held lock for the last 37 reference cycles, each with nine oscillator periods in its
feedback period and a phase error under 0.5 ns. The mean phase error over the last 16 cycles was 188 ps, which is not yet a static
figure: the error was still falling by about a fifth every six cycles, as it does at the same time in the
settling run (148 ps at 1.6 us in run A), which reaches 9.3 ps at 3 us. The supply power over the last four
cycles was 3.08 mW. The deck starts from zero (uic) with the filter's and the pump's tracking nodes at VP,
because the whole deck has no reliable operating point.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One block a file, hand-written SPICE subcircuits |
| `benches/` | ngspice testbenches of the blocks, the loop decks, and the behavioural models of the development loop |
| `rtl/` | Gain-control logic in SystemVerilog, and its d_cosim wrapper |
| `tb/` | Logic bench |
| `scripts/` | `characterise`, `tables`, `logic-bench` and the measurement library |
| `tables/` | gm/ID and delay tables, generated by `scripts/tables` |
| `signoff/` | Sign-off configuration, the locked limits and the open-items list |
| `doc/` | Design review and design failure notes |
| `tests/` | Unit tests of the measurements and the table generator |
