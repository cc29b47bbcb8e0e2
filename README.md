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
 BIAS (beta multiplier and a falling Vgs/R current) feeds the ring and the pump, nearly flat over temperature
```

## Results

Each figure names the run that made it and its source: the schematic (hand-written transistor netlists with
estimated wire loads, simulated in ngspice), the model (the C++ loop model on the block parameters that the
same bench measured on the schematic at that corner), or an extracted layout (none yet). The open rows are
listed in `signoff/pending`.

Run AD is `.ci/run` on a clean clone of commit 3aeb882 with an empty HOME and nothing else running on the
machine: it ended SIGNOFF OPEN with 32 of 38 items met (the quadrature and flow rows, not
built yet) and both planted faults caught, in 56.8 minutes and 397 CPU-minutes (see "CPU"). Its ring carries
the stall detector and kicker of commit 52b6bf5, whose loads slow it by 1.1 to 1.5%, so every figure that
passes through the ring moved from run Z's; the rows below cite run AD, and tables that name an earlier run
hold that run's figures. Run AE is the `stall` deck with the kicker's nodes added to its prints, a ring deck
at fixed bands and control voltages and the whole-loop power-up deck with tie cells for its enables, on
standalone corners outside signoff, on the cells of commit 52b6bf5. Run AF is `signoff sim
signoff/hualock.toml blocks --corner tt` on the cells of commit 52b6bf5, whose parameter file the loop budget
check takes; its rows and parameter file equal run AD's at tt (compared line against line). Run AC is `.ci/run` as
run AD on commit c645d58, before the kicker: SIGNOFF OPEN with 30 of 38 items met (the two stall rows
open), 55.0 minutes and 387 CPU-minutes. Run AG is `.ci/run` as run AD on commit a038b53, whose cell differs
from run AD's in comments alone: the same verdict and the same table of rows (compared file against file),
in 53.8 minutes and 379 CPU-minutes.

Run Z is `.ci/run` on a clean clone of commit 9d5dd5c with an empty HOME and nothing else running on the
machine: it ended SIGNOFF OPEN with 29 of 35 items met (the quadrature and flow rows, not built yet) and both
planted faults caught, in 49.2 minutes and 338 CPU-minutes (see "CPU"). Its cells are run V's; its loop
bench runs the ring only where the loop's runs reach it, and its loop and temperature benches run the divider
for its delays alone. Run Y's table of rows was read row by row against run V's figures and agreed,
and runs Y and Z wrote identical tables of rows (compared file against file), so the rows cited run Z until run AD. Run Y is the same on commit 4bacd71, which also ran every simulator run off the
benches' longest chains at a lower priority: the same figures and verdict in 60.2 minutes and 392
CPU-minutes, since a loop bench's ring and divider then waited behind the chains of the other benches (see
"CPU").

Run V is `.ci/run` on a clean clone of commit d76e2ba with an empty HOME and nothing else running on the
machine: it ended SIGNOFF OPEN with 29 of 35 items met (the quadrature and flow rows, not built yet) and both
planted faults caught, in 51.1 minutes and 329 CPU-minutes (see "CPU"). Its cells are run Q's but for the
trim's code 30 and the ring bench's points at 0.1 and 1.1 V; every figure that does not pass through the
trim or the tuning curves' ends equals run Q's. Run X is the same on commit d28fd4c, whose loop and temperature benches leave out the ring bench's band-change runs: the same verdict and the same figure in every row, in 59.7 minutes and 396 CPU-minutes (see "CPU"). Run Q is `.ci/run` on a clean clone of commit 1ea64f8 with an empty HOME and nothing else running on the
machine: it ended SIGNOFF OPEN with 29 of 35 items met (the open ones are the quadrature and flow rows, not
built yet) and both planted faults caught, in 41.2 minutes and 269 CPU-minutes. Run W is `signoff sim
signoff/hualock.toml blocks --corner tt` on commit 67e9cac, the ring bench with its tuning curves over the
pump's whole output range, whose parameter file the loop budget check took before run AF. Run R is `signoff sim signoff/hualock.toml blocks --corner tt` on commit
9432119, whose parameter file the loop budget check took before run W. Run S is the `pfd`, `pfd_cp_slope` and `cp`
benches on standalone corners (tt, ss, ff, the temperature extremes of each process and the eight crossings)
on the PFD of commit 6eea6c6 and the benches of commit 5620f3a, and run T the `vco_start` bench on the same
cases on commit d5fc02d, both outside CI. Run U is `make loop-full` on commit 9432119.

Run N is `.ci/run` on a clean clone of commit 1d23e1d with an empty HOME and nothing else running on the
machine; it ended SIGNOFF OPEN with 29 of 35 items met (the open ones are the quadrature and flow rows, not
built yet) and both planted faults caught, in 39.9 minutes and 259 CPU-minutes. Run J is the same on commit
a34e989, before the lean PFD, the band plates, the lane buffers of run M and the PFD's clear: 28 of 35 items
met, 47.6 minutes and 310 CPU-minutes. Run G is the same on commit 4313e61. Run F is the same on commit 34746d7, whose loop decks still started at code 18: its low-gain phase
step at ss had not settled for eight edges when the deck ended, so its agreement rows at ss went unmeasured
and run F ended SIGNOFF FAIL. Its other figures equal run G's wherever the preset code plays no part. Run H is
`make mismatch` on the cells of commit bf7cb30, which are those of run G, outside CI. Run K is `.ci/run` as
run J on commit 0569f35, with the same cells and the same result. Run M is `make mismatch` (`scripts/mismatch`
with its own run folder) on the cells of commit 4460057, whose lane buffers and ring references differ from
run J's. Run L is the ring bench `benches/vco.sp` with the bias and the eight
buffers on standalone corners outside signoff, at tt, ss and ff and at -40 and 125 C of each process and
supply, on the cells of commits 0569f35 (those of run J) and 4460057 side by side on one machine.

### Specification rows

| Figure | Specification | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.3 V | at most 375 MHz | 282.1 | 248.3 | 321.3 | schematic | AD, blocks |
| Highest frequency, band 7 at 0.9 V | at least 562.5 MHz | 765.3 | 675.5 | 848.7 | schematic | AD, blocks |
| Smallest overlap of adjacent bands | at least 8% | 22.1 | 16.2 | 27.8 | schematic | AD, blocks |
| Cold start, worst of N = 6 to 9 and 8 reference phases, ring start from the start bench, as at a wake | at most 6.5 us | 5.71 | 6.06 | 5.82 | model | AD, blocks |
| Relock after a 2 us dropout, worst of N = 6 to 9 and 16 return phases | at most 1.2 us | 0.832 | 0.497 | 0.800 | model | AD, blocks |
| Trimmed bandwidth, low gain, N = 6 | 2 to 3 MHz | 2.51 | 2.65 | 2.54 | model, pump's small-signal gain | AD, blocks |
| Peaking, low gain, N = 6 | at most 1.5 dB | 0.97 | 0.82 | 1.12 | model, pump's small-signal gain | AD, blocks |
| Trimmed bandwidth, high gain, N = 6 | 4.5 to 6 MHz | 5.16 | 5.43 | 5.16 | model, pump's small-signal gain | AD, blocks |
| Trimmed bandwidth, low gain, N = 9 | 2 to 3 MHz | 2.55 | 2.69 | 2.54 | model, pump's small-signal gain | AD, blocks |
| Peaking, low gain, N = 9 | at most 1.5 dB | 0.96 | 0.82 | 1.12 | model, pump's small-signal gain | AD, blocks |
| Trimmed bandwidth, high gain, N = 9 | 4.5 to 6 MHz | 5.24 | 5.51 | 5.16 | model, pump's small-signal gain | AD, blocks |
| Jitter, 10 kHz to 31.25 MHz at 562.5 MHz, estimate from the ISF and .noise | at most 14 ps rms | 6.58 | 6.73 | 6.50 | model on schematic noise | AD, blocks |
| Band 0 at 0.3 V, the higher of -40 and 125 C | at most 375 MHz | 288.2 | 248.3 | 321.3 | schematic | AD, temperature |
| Band 7 at 0.9 V, the lower of -40 and 125 C | at least 562.5 MHz | 749.2 | 639.6 | 821.7 | schematic | AD, temperature |
| Smallest band overlap at -40 and 125 C | at least 8% | 21.3 | 16.2 | 27.3 | schematic | AD, temperature |
| Lock voltage inside 0.3 to 0.9 V after a swing, smallest margin, N = 6 to 9, both directions | at least 0 mV | 135 | 100 | 181 | schematic | AD, temperature |
| Low-gain bandwidth trimmed at one extreme, run at the other, N = 6 and 9 | 2 to 3 MHz | 2.50 to 2.75 | 2.52 to 2.81 | 2.51 to 2.65 | model, pump's small-signal gain | AD, temperature |
| High-gain bandwidth trimmed at one extreme, run at the other, N = 6 and 9 | 4.5 to 6 MHz | 5.04 to 5.55 | 5.33 to 5.65 | 5.03 to 5.12 | model, pump's small-signal gain | AD, temperature |
| Reference cycles held in lock at the end of the settling run | at least 16 | 127 | 111 | 150 | schematic, oscillator and divider behavioural | AD, loop |
| Static phase error, settling run | at most 100 ps | 9.6 | 14.9 | 9.2 | schematic, oscillator and divider behavioural | AD, loop |
| Feedback periods without N = 9 oscillator periods, ten-cycle run | 0 | 0 | 0 | 0 | schematic | AD, loop |
| Phase error after ten cycles over its start value, ten-cycle run | at most 0.9 | 0.004 | 0.037 | 0.030 | schematic | AD, loop |
| Supply power at 562.5 MHz, ten-cycle run | at most 11 mW at tt | 3.49 | 2.87 | 4.38 | schematic | AD, loop |
| Overshoot difference, model against settling deck, worse gain mode | at most 20% | 6.9 | 8.3 | 7.0 | model and schematic | AD, loop |
| Settling-time difference, model against settling deck, worse gain mode | at most 20% | 6.8 | 4.8 | 4.8 | model and schematic | AD, loop |

The row of power is judged at tt only; ss and ff are printed for reference. The whole transistor loop at tt
holds lock with the feedback about 172 ps ahead of the reference at 1.6 us (run U, "The whole transistor
loop"), over the static phase error row that the settling run meets. Its waves show why: the ring is still
speeding up by about 0.3% per us as its filtered lines settle after the start, and the loop tracks that
ramp with an offset of C dV/dt T / I, 175 ps predicted against 172 ps measured (signoff/pending,
`full-loop-phase-error`).

The bandwidth rows take the pump's small-signal gain near lock, the fitted slope of its charge per cycle
against phase offset from the fine sweep of the `blocks` bench. With the longer lock pulse it follows the DC
current within 5%, and the same trimmed loops on the DC current lie close under the rows (run AD, blocks):

| Figure | tt | ss | ff |
|---|---|---|---|
| Fitted slope over the DC current at code 16, step 0 and step 3 (`pump_slope_low_ratio`, `pump_slope_high_ratio`) | 1.035, 1.043 | 1.049, 1.051 | 1.031, 1.036 |
| Small-signal gain over DC current at the trimmed code, low and high gain, N = 9 | 1.035, 1.043 | 1.050, 1.052 | 1.031, 1.036 |
| Low-gain bandwidth on the DC current, N = 6 and 9 (MHz) | 2.42, 2.46 | 2.51, 2.54 | 2.46, 2.46 |
| High-gain bandwidth on the DC current, N = 6 and 9 (MHz) | 4.92, 5.00 | 5.13, 5.21 | 4.96, 4.97 |

With the lean PFD's 150 to 250 ps pulse the small-signal gain was 1.46, 2.39 and 1.32 times the DC current at
tt, ss and ff in low gain, and the trimmed loop ran at 3.72, 6.28 and 3.35 MHz at N = 9 (run N).

The jitter row is an estimate from the impulse sensitivity function and `.noise`, never a simulated random
jitter (see "How the loop is verified"). By source, in the loop that the model trimmed at N = 9, shaped by
the pump's small-signal gain (run AD, blocks):

| Jitter source | tt | ss | ff |
|---|---|---|---|
| Ring devices (ISF and .noise at 24 instants) | 3.42 ps (27%) | 3.80 ps (32%) | 3.12 ps (23%) |
| Ring bias chain (.noise referred to vtune) | 4.79 ps (53%) | 4.68 ps (48%) | 4.92 ps (57%) |
| Filter resistors | 1.84 ps (8%) | 1.91 ps (8%) | 1.70 ps (7%) |
| Pump and its mirrors | 2.31 ps (12%) | 2.24 ps (11%) | 2.31 ps (13%) |
| Divider and PFD feedback buffer | 0.24 ps (0%) | 0.40 ps (0%) | 0.15 ps (0%) |
| Reference source and PFD input buffer | 0.08 ps (0%) | 0.13 ps (0%) | 0.06 ps (0%) |
| **Total** (`jitter_ps`) | **6.58 ps** | **6.73 ps** | **6.50 ps** |
| Loop: oscillator gain, low-gain bandwidth | 325 MHz/V, 2.55 MHz | 280 MHz/V, 2.69 MHz | 364 MHz/V, 2.54 MHz |
| ISF: rms, mean, doubled-kick linearity | 0.81, 0.17, 0.996 | 0.86, 0.17, 0.979 | 0.77, 0.16, 1.004 |
| Free-running ring, L(1 MHz) | -101.5 dBc/Hz | -100.7 dBc/Hz | -102.0 dBc/Hz |
| Bias chain referred to vtune, white and at 1 MHz | 17, 39 nV/rtHz | 19, 42 nV/rtHz | 15, 40 nV/rtHz |

Each kick's phase step is read between straight lines fitted to the phase difference before and after it,
so the ring's drift after a kick at ff (524 fs a cycle, the band plates' weak holds) no longer enters the
step. The old readout gave an ISF mean of 0.81 and a ring devices' share of 4.77 ps at ff (run N). The pump's
share rose from about 1.15 to 2.3 ps, since its noise is seen through the longer lock pulse.

The phase noise of each source at tt is plotted in `doc/plots/phase_noise_tt.png`. Below about 0.6 MHz the bias
chain leads, from the fixed references' noise that passes under the filters' 40 kHz pole and is only partly
suppressed by the loop. Above it the ring's own devices lead.

### Ring reference

The ring's starving current has a fixed share and a tuned share on both sides of every half stage. The fixed
share comes from the bias block (90 uA nominal, 78 uA falling and 12 uA rising with temperature) through an
NMOS reference and an NMOS sink into a PMOS reference, and each of the two gate lines is filtered at about
40 kHz by 400 kohm of rhigh and 10 pF of MIM. A transmission gate shorts each filter resistor until a timer
releases it: a copy of the fixed PMOS reference's current charges 0.35 pF of MIM, which is held empty while
`en` is low, so the release waits for the bias current whatever order the ring and its bias start in, and
comes 214 to 376 ns after the joint enable over the corners and crossings (run T). Half-width dummies driven
in antiphase take back the switches' channel charge at the release. The tuned share comes from a V-to-I degenerated by 1.4 kohm of rppd into a PMOS reference, which tunes
the PMOS side, and a copy of half its current into an NMOS reference, which tunes the NMOS side. At tt and
27 C the fixed references carry 100 and 108 uA and the V-to-I 24, 149 and 298 uA at 0.3, 0.6 and 0.9 V
(operating point outside CI, cells of run G).

| Reference device | Size | Area |
|---|---|---|
| Fixed NMOS reference `xmbias_in` | 3.96 um by 0.26 um | 1.0 um2 |
| PMOS sink `xmpbias_sink` and fixed PMOS reference `xmpbias` | 4.12 and 36 um by 0.26 um | 1.1 and 9.4 um2 |
| V-to-I `xmtune` | 48 um by 0.3 um | 14.4 um2 |
| Tuning references `xmtune_diode`, `xmtune_copy`, `xmntune_diode` | 63.36, 32 and 8 um by 0.26 um | 16.5, 8.3 and 2.1 um2 |
| Filter capacitors `xcfilter_n`, `xcfilter_p` | cap_cmim, 81.6 um square | 6660 um2 each |
| Filter resistors `xrfilter_n`, `xrfilter_p` | rhigh, 0.5 um by 135 um | 68 um2 each |

The widths of `xmbias_in` and `xmtune_diode` set the two shares of the starving current in every stage, so
they are the ring's re-centring knob (design review U1). Each is 1% narrower than in run J, which raises both
shares by 1% and keeps their ratio, and with it the ring's drift over temperature.

### Lane buffers

A lane's rising edge starts on the ring's slow rising ramp, so the offset of the buffer's first NMOS
(`xmn1`) sets most of the lane's phase error, and the offsets of the second stage, which sees the first
stage's ramp, most of the rest. The first stage's PMOS hardly moves a rising edge. This was found with the
seeds of `make mismatch` at a fixed 0.727 V on the cells of run J, with the first NMOS, the first PMOS and
the second stage in turn at 1.5 times their width and length (worst 2.24, 2.39 and 2.29 degrees against
2.51). The first NMOS is now 2.64 um by 0.43 um and the second stage 1.75 and 3.85 um by 0.23 um, each at the
W/L it had, so the switching points, and with them the rising and falling balance, stay where they were. The
larger NMOS adds about 0.2 um2 of gate to each ring node. On the ring references of run J the new buffers
slowed the ring by 0.5 to 0.8% at tt (band 0 at 0.3 V, band 2 at 0.527 V, band 6 at 0.501 V and band 7 at
0.9 V); the 1% more starving current above puts it back. The second stage at twice its width and length with
the first NMOS unchanged gave 2.24 degrees but a mean of 1.16 degrees.

Over the 20 seeded mismatch samples of run M (tt, band 5 at 0.725 V, 562.4 MHz and 0.009 degrees without
mismatch), the quadrature spacing error and the frequency of each sample are:

| Seed | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| Spacing error (deg) | 0.51 | 2.11 | 1.12 | 1.20 | 1.12 | 1.42 | 0.85 | 0.87 | 0.33 | 0.98 |
| Frequency (MHz) | 562.1 | 563.1 | 575.3 | 572.2 | 574.4 | 562.5 | 576.0 | 581.6 | 539.8 | 560.2 |

| Seed | 11 | 12 | 13 | 14 | 15 | 16 | 17 | 18 | 19 | 20 |
|---|---|---|---|---|---|---|---|---|---|---|
| Spacing error (deg) | 2.17 | 1.16 | 1.68 | 1.58 | 0.40 | 0.76 | 1.80 | 0.85 | 1.05 | 0.29 |
| Frequency (MHz) | 564.7 | 562.3 | 563.6 | 556.5 | 561.3 | 578.3 | 556.4 | 566.8 | 566.8 | 581.4 |

The worst spacing error is 2.17 degrees (seed 11) and the mean 1.11 degrees, against the plan's 2.5 degrees
on the schematic; run H, on the buffers before, gave 2.51 degrees (seed 11) and 1.20. The frequency has a
standard deviation of 1.77% (1.76% in run H), the measure of design review U12, against the plan's 2%, and
spans 7.4% (539.8 to 581.6 MHz), mostly from the fixed references and the bias block's core
(signoff/pending, `ring-spread`). Run M took 537 s of CPU, run H 621 s.

The buffer bench (`benches/qbuf.sp`, standalone corners outside signoff) gives these figures for one buffer
before and after:

| Buffer figure | tt | ss | ff |
|---|---|---|---|
| Delay, mean of rising and falling (ps) | 220 to 270 | 323 to 396 | 154 to 190 |
| Rising and falling delay (ps) | 169 and 270 to 224 and 317 | 254 and 392 to 332 and 459 | 114 and 193 to 154 and 226 |
| Duty-cycle error (%) | 5.69 to 5.21 | 7.79 to 7.14 | 4.41 to 4.07 |
| Power at 562.5 MHz (uW) | 97 to 108 | 87 to 97 | 108 to 122 |

The ring bench of run L gives these figures on the cells of run J and then on the new ones (lock points by
the band search at VP, 0.4 V, and the control voltage that holds the frequency in that band):

| Ring figure | tt, 27 C | tt, -40 C | tt, 125 C | ss, 1.14 V, 125 C | ss, 1.14 V, -40 C | ff, 1.26 V, -40 C | ff, 1.26 V, 125 C |
|---|---|---|---|---|---|---|---|
| 562.5 MHz: band, control voltage | 6, 0.501 to 0.500 V | 6, 0.544 V | 6, 0.484 to 0.482 V | 7, 0.454 to 0.453 V | 7, 0.591 V | 5, 0.539 to 0.538 V | 5, 0.571 to 0.569 V |
| New ring at the old 562.5 MHz point | +0.05% | +0.01% | +0.10% | +0.01% | +0.01% | +0.07% | +0.11% |
| 375 MHz: band, control voltage | 2, 0.527 to 0.522 V | 3, 0.445 to 0.440 V | 2, 0.495 to 0.490 V | 3, 0.630 to 0.625 V | 4, 0.514 to 0.509 V | 1, 0.446 to 0.442 V | 1, 0.451 to 0.447 V |
| New ring at the old 375 MHz point | +0.31% | +0.28% | +0.29% | +0.28% | +0.29% | +0.25% | +0.27% |
| New ring over the whole grid, bands 0 to 7, 0.3 to 0.9 V | -0.04 to +0.38% | -0.09 to +0.39% | +0.01 to +0.37% | -0.02 to +0.42% | -0.01 to +0.51% | -0.19 to +0.28% | -0.06 to +0.31% |
| Band 0 at 0.3 V (MHz) | 283.2 to 284.2 | 279.3 to 280.4 | 288.3 to 289.3 | 248.1 to 249.2 | 238.3 to 239.5 | 322.9 to 323.7 | 320.7 to 321.6 |
| Band 7 at 0.9 V (MHz) | 774.0 to 773.8 | 759.9 to 759.4 | 773.3 to 773.4 | 682.6 to 682.4 | 651.2 to 651.2 | 857.9 to 856.5 | 823.5 to 823.7 |
| Tuning of each band, 0.3 to 0.9 V (%) | 36.2-39.9 to 36.2-39.8 | 36.3-39.8 to 36.3-39.7 | 35.4-38.6 to 35.4-38.6 | 30.9-35.0 to 30.8-34.9 | 31.2-34.4 to 31.2-34.3 | 42.5-45.0 to 42.5-45.1 | 41.2-42.8 to 41.3-42.8 |
| Ring supply current at the point nearest 562.5 MHz (mA) | 1.766 to 1.779 | 1.690 to 1.703 | 1.916 to 1.930 | 1.481 to 1.492 | 1.436 to 1.448 | 2.144 to 2.159 | 2.573 to 2.590 |

The eight buffers draw 0.658 mA before and 0.732 mA after at tt at that point. Each band's tuning moves by
0.11 points or less, down by that much at ss and -40 C. The drift at a fixed band and control voltage from
-40 to 125 C is at most +4.87 to +4.85% at tt, +7.56 to +7.46% at ss and -4.01 to -3.83% at ff. The
start from enable, the settling after a band change and the vtune input capacitance are unchanged within
1 ns, 0.03 ns and 0.2 fF. The bench's spacing error without mismatch at the point nearest 562.5 MHz, read
on its 20 ps grid, is 0.19 to 0.31 degrees at tt, 0.63 to 0.62 at ss and 0.04 to 0.26 at ff.

### Codes, phase steps and other figures

| Figure | Reference | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| Code that the model's trim chose, N = 6, 7, 8, 9 | 12 or more (Hualock architecture, Loop budget) | 21, 21, 22, 22 | 26, 25, 26, 26 | 19, 18, 19, 19 | model | AD, blocks |
| Trim count difference, smallest over N | 80 or more (design review T5) | 101 | 82 | 113 | model | AD, blocks |
| Control voltage of the trim's test step, code 30 | pump's linear range, 0.3 to 0.9 V (design review T5) | 0.865 | 0.843 | 0.904 | schematic | V, blocks |
| VP | 0.4 to 0.45 V (design review T6) | 425 mV | 403 mV | 447 mV | schematic | V, blocks |
| Tuning of each band, 0.3 to 0.9 V | 35 to 45% (Hualock architecture, Oscillator over temperature) | 37.1 to 40.1% | 31.7 to 35.0% | 43.3 to 45.7% | schematic | N, blocks |
| Largest band step at 0.3 V | 15% or less (same) | 14.0% | 14.5% | 13.9% | schematic | N, blocks |
| Drift at a fixed band and control voltage, -40 to 125 C, largest | 5% or less (same) | 5.3 | 8.4 | 3.2 | schematic | AD, temperature |
| Ring start with its bias from zero, 0.5% of its period at 0.8 us | before the band search's first count (Hualock architecture, Blocks and ports) | 206 ns | 275 ns | 153 ns | schematic | AD, blocks |
| Margin from that point to the 126th ring cycle (N = 6) | above 0 | 237 ns | 239 ns | 225 ns | schematic | AD, blocks |
| Settling after a band change, 0.5% of its final period | 20 ns (design review T2) | 3.8 ns | 6.4 ns | 2.2 ns | schematic | AD, blocks |
| vtune input capacitance of the ring | | 60 fF | 61 fF | 61 fF | schematic | AD, blocks |
| Ten-cycle run: start offset; ring's frequency error around the start; searches before it | 5 degrees (222 ps) | 209 ps; -323 ppm; 1 | 245 ps; +189 ppm; 1 | 241 ps; -740 ppm; 1 | schematic | AD, loop |
| Phase step, low gain: overshoot, settling deck and model | | 11.2%, 10.8% | 11.0%, 10.6% | 11.8%, 11.3% | schematic; model | AD, loop |
| Phase step, low gain: 5% settling, settling deck and model | | 785, 775 ns | 973, 954 ns | 695, 661 ns | schematic; model | AD, loop |
| Phase step, high gain: overshoot, settling deck and model | | 12.3%, 11.5% | 12.2%, 11.2% | 13.2%, 12.3% | schematic; model | AD, loop |
| Phase step, high gain: 5% settling, settling deck and model | | 420, 392 ns | 493, 470 ns | 368, 356 ns | schematic; model | AD, loop |
| Closed-loop bandwidth, low gain, N = 9, code 23, linear estimate |  | 2.52 | 2.15 | 2.98 | schematic | G, blocks |
| Closed-loop bandwidth, high gain, N = 9, code 23, linear estimate |  | 5.11 | 4.36 | 6.01 | schematic | G, blocks |
| Pump up-down mismatch, 0.3 to 0.9 V, code 16 | 5% (Hualock architecture, Blocks and ports) | 0.95 | 1.33 | 0.98 | schematic | V, blocks |
| Charge delivered after the reference stops, before hold | design review R6 | 238 fC | 207 fC | 286 fC | schematic | N, blocks |
| PFD lock pulse | under 1.2 ns, with the pump's slope near lock within 10% of its DC current (Hualock architecture, Blocks and ports) | 646.0 | 793.6 | 529.0 | schematic | V, blocks |
| PFD input path skew | design review R4 | 0.75 ps | 1.17 ps | 0.35 ps | schematic | V, blocks |
| Quadrature spacing error, no mismatch | at most 4 degrees with mismatch | 0.33 | 0.51 | 0.27 | schematic | AD, blocks |
| Ring supply current at the point nearest 562.5 MHz | | 1.75 mA | 1.47 mA | 2.31 mA | schematic | AD, blocks |

The `temperature` bench measures the ring with its eight buffers, the pump and the filter at -40 and at
125 C at the corner's process and supply, and the PFD and divider once at the corner. The trim of a loop
calibrated at one extreme is taken from the model's cold start on that extreme's parameter file, and its
bandwidth from the model's linear loop at the other extreme with that band and code. The ring runs faster
when hot at ss and slower when hot at ff (signoff/pending, `ring-drift`).

### Band plates

A switched-out band capacitor's bottom plate is held at mid-supply through a weak transmission gate from a
class-AB follower pair on an rppd divider, which draws current only while `en` is high. The ring bench reads
the plates in band 4, where only the largest capacitors are out, at the end of the start bench, and in band 7, where
all are out, in the ring bench (run AD, blocks):

| Plate voltage | tt | ss | ff |
|---|---|---|---|
| Band 4, lowest and highest | 0.107, 1.108 V | 0.092, 1.042 V | 0.115, 1.161 V |
| Band 7, lowest and highest | 0.102, 1.109 V | 0.095, 1.046 V | 0.106, 1.159 V |
| Settling after a band change (`band_settle_ns`) | 3.8 ns | 6.4 ns | 2.2 ns |

The plates stay between the rails at every corner and temperature extreme. With the old hold to vdd they
reached 1.47 to 1.67 V. The new hold moves each band by up to about 1% (doc/failures.rst, "Band frequencies
after the plate move").

### Phase detector

The PFD has 239 transistors against 384 before (kit cells counted by their devices, the reset path's gate
capacitor included). Each window is an RC ramp of rppd and cap_cmim from a latch set by the input edge, since
the divider's fb is high for only one oscillator period (1.78 ns at 562.5 MHz at ss). The latch holds on the
detector's output through two inverters, which also clock the early or late register, so the window's end
is a low pulse of several gate delays however short the input was. early, late and miss come from static
master-slave registers of 20, 20 and 24 devices, which hold their level whichever level a clock stops at
(at ff, 1.26 V, 125 C, early and late held for 65 and 52 ns with both inputs stopped high and with both
stopped low). The clock load on ref_buf is a copy of the miss register's clock inverter, up_qn carries a copy
of the miss register's input, and 54 estimated wire loads sit on the routed nodes.

The lock pulse must outlast the pump's switching, so that the pump's charge per cycle near lock follows its
DC current. It is the difference of the reset path's RC and the replica path's, with 19 um of rppd into a
6 um square cap_cmim and a PMOS gate. An RC follows the passives while the pump's need follows its devices,
so the capacitor is sized at ss, 1.14 V, -40 C with bcs passives, where the pulse is shortest. Each window's
resistor is 52 um, which adds the reset's RC to the window's own, so each window still ends about 1 ns after
the reset.

The `pfd` bench drives fb with 1.6 ns pulses and the reference at 50% duty, and times the pulses in a run of
its own with a 10 ps step. Run S gives these figures over tt, ss, ff, the temperature extremes of each process
and the eight crossings, with the slope over the DC current from the `pfd_cp_slope` and `cp` benches:

| Figure | Range | Worst case |
|---|---|---|
| Lock pulse `tpulse_ps` | 529.0 to 793.6 ps | ff at -40 C and ss at 125 C |
| Slope over the DC current near lock, step 0 | 0.981 to 1.070 | ss, 1.14 V, -40 C, bcs |
| Slope over the DC current near lock, step 3 | 1.019 to 1.063 | ss, 1.14 V, -40 C, bcs |
| Balance point in step 0 (feedback lead) | 7.7 to 79.9 ps | ff, 1.26 V, 125 C, wcs (65 nA net at zero offset) |
| Skew `tfb_minus_ref_ps` | -1.43 to -0.29 ps | |
| Window thresholds `thr_early_ns`, `thr_late_ns` | 0.70 to 1.55 ns, early and late equal in every case | |
| Miss delay `tmiss_ns` | 16.31 to 16.55 ns | ss |
| Clear and release against `tfb_dn_ps` | within 0.13 ns | |

The longer on-time turns the pump's own net current in lock into static offset, which is largest at 125 C
with typical or fast transistors (33 to 80 ps), under the 100 ps static phase error row. Started from an
all-zero state with the supply ramped in 2 ns (a deck outside CI), the cell gives full pulses and low flags
from the first cycle at tt, at ss, 1.14 V, -40 C with bcs passives and at ff, 1.26 V, 125 C with wcs passives.

### CPU

Each simulator run's CPU time is taken from its own process (`cpu_<run>_s`), so runs side by side do not
count each other. In run Z, with nine benches sharing 8 cores:

| Bench | Run | tt | ss | ff |
|---|---|---|---|---|
| blocks | ring with its buffers, 8 bands, 0.1 to 1.1 V | 609 | 520 | 668 |
| blocks | ring start with its bias from zero | 219 | 188 | 241 |
| blocks | divider | 146 | 130 | 154 |
| blocks | PFD | 68 | 64 | 54 |
| blocks | PFD and pump, reference stopped | 51 | 51 | 52 |
| blocks | PFD and pump, fine charge per cycle near lock | 362 | 371 | 340 |
| blocks | pump | 29 | 33 | 33 |
| blocks | filter | 14 | 16 | 14 |
| blocks | ring devices noise: kick transient and held instants | 654 | 638 | 708 |
| blocks | divider noise | 125 | 123 | 134 |
| blocks | reference input noise | 29 | 25 | 25 |
| blocks | bias chain noise | 8 | 6 | 2 |
| blocks | pump noise | 2 | 2 | 2 |
| blocks | **total** (`cpu_total_s`) | 2323 | 2172 | 2433 |
| temperature | rings at -40 and 125 C | 980 | 916 | 1093 |
| temperature | PFD and pump, charge per cycle near lock, both extremes | 249 | 261 | 253 |
| temperature | ring start with its bias from zero | 218 | 184 | 229 |
| temperature | divider, delays alone | 19 | 17 | 18 |
| temperature | **total** (`cpu_total_s`) | 1625 | 1540 | 1741 |
| loop | ring at VP in every band, for the band search | 49 | 45 | 52 |
| loop | ring in the kept band and band 4 over the whole grid | 134 | 113 | 136 |
| loop | ring start with its bias from zero | 221 | 197 | 224 |
| loop | divider, delays alone | 18 | 18 | 16 |
| loop | PFD and pump, charge per cycle near lock | 132 | 131 | 109 |
| loop | settling run, 3 us | 737 | 696 | 640 |
| loop | ten-cycle run with its start-voltage search | 684 | 568 | 726 |
| loop | phase step, low gain, settling deck | 440 | 413 | 400 |
| loop | phase step, high gain, settling deck | 337 | 316 | 288 |
| loop | **total** (`cpu_total_s`) | 2862 | 2605 | 2687 |

The whole of run Z took 338 CPU-minutes and 49.2 minutes, against run V's 329 and 51.1 and run Q's 269 and
41.2 on the same kind of quiet machine, and the plan's 240 CPU-minutes and 30 minutes (signoff/pending,
`cpu-budget`). A run's CPU grows with the load beside it: the same settling run took 656 s at tt alone and
737 s in run Z, and the ring's noise runs 654 s in run Z and 829 s in run Y. The benches ended 31 and 32
minutes into run Z (temperature), 36 and 38 (loop at ss and tt), 42 to 45 (blocks) and 48 (loop at ff); the
blocks bench's ring bench, whose band and lock voltage its noise runs wait for, is the longest chain.
In run AD, with the `stall` and `powerup` benches beside them (added in run AC) and the ring's kicker, the
totals were 2687, 2436 and 2826 s (blocks), 1895, 1798 and 2041 s (temperature) and 3073, 2786 and 2945 s
(loop) at tt, ss and ff, 7 to 17% over run Z's, and the whole took 397 CPU-minutes and 56.8 minutes.

Measured outside CI on this commit's benches, one bench at a time on a quiet machine with `signoff sim` at
tt:

* The loop bench took 2785 s of CPU and 17:07 minutes on commit c04e49d, and 2639 s and 14:24 minutes on
  commit 990af3f, whose ring runs at VP in every band (49 s) and then over the whole grid in the band that
  the search keeps and band 4, in which the sequencer wakes until its band override reaches the feedback
  clock's domain (123 s), in place of the whole ring bench (400 s). Every figure that the bench printed was
  the same. The loop's parameter file holds those two bands; the model stops with exit status 2 on a run
  that reaches another band.
* The divider bench took 111.2 s with its ratio runs and 15.5 s for the delays alone, with the same
  `tclk_fb_ps` and `tbuf_ps` (287.75 and 106.188 ps).
* The blocks bench, run side by side on commits c04e49d and 4bacd71, took 2227 s and 20:58 minutes, and
  2268 s and 21:12 minutes, with every figure the same: started as soon as the ring bench ends, the ring's
  noise runs gain nothing when the bench runs alone, since the other block benches end before the ring
  bench; in CI they no longer wait for the slowest of those benches.

Run Y gave every simulator run off the benches' longest chains (the blocks bench's ring and noise runs, the
loop bench's settling and ten-cycle runs) a niceness of 10. The blocks benches ended at 42 minutes, but the
rest waited: the temperature benches ended at 46 and 47 minutes, and the loop bench at ff started its
settling run only at 46 minutes, behind its own ring and divider, and ended at 59 minutes, 12 minutes after
the others (read from the run folders' file times). Commit 9d5dd5c runs everything at one priority again.

Earlier runs on this machine: run N 259 CPU-minutes and 39.9 minutes, and run P, on run N's cells with only
documents changed, 296 CPU-minutes and 45.2 minutes, so whole runs of the same cells vary by some 15%; run J
310 CPU-minutes and 47.6 minutes, run G 323 and 51, run F 347 and 55. Side by side with `signoff sim` outside
CI, the loop bench at tt took 3409 s of CPU on commit 2971299 and 2384 s on commit 62fbbd3, the lean PFD's cut
of 30%.

The model's own runs take about 1.4 s of CPU a corner for all its rows. `make benchmark` (`scripts/benchmark
--loop-log` on run A's loop log at tt, with `tests/cases/typical.params`) gave 1226 us of simulated loop time
per CPU second for the model against 0.0017 us per CPU second for the settling run, a ratio of about 710,000
(earlier runs of the same command gave 1052 and 1296 us per CPU second for the model).

The tuning curves of the eight bands at tt are plotted in `doc/plots/tuning_tt.png`, the settling run at tt
in `doc/plots/lock_tt.png`, the phase steps of the settling deck and the model at tt in
`doc/plots/step_tt.png`, and the phase noise by source at tt in `doc/plots/phase_noise_tt.png`. They are
generated by `scripts/plots` from the logs and traces of run AD (`scripts/plots --blocks-log
build/signoff/hualock/spec/blocks/tt/command.log --settle-data build/signoff/hualock/spec/loop/tt/loop_settle.txt
--step-folder build/signoff/hualock/spec/loop/tt --jitter-spectra
build/signoff/hualock/spec/blocks/tt/jitter_spectra.txt --run ...`), which needs matplotlib.
`--jitter-logs tt=LOG ss=LOG ff=LOG` prints each corner's jitter with its three largest sources and the
worst corner.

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
| `make crossings` | Every block bench at the eight crossing cases and the model's trim at each, written to `doc/crossings.rst` (8592 s of CPU on commit 5d79762 with six workers; `scripts/crossings --workers N` runs N benches side by side, three by default) |
| `make mismatch` | The ring with its bias, buffers and lane loads at tt over 20 seeded mismatch samples at band 5 and the control voltage that gives 562.5 MHz without mismatch: each sample's frequency, quadrature spacing error and 45-degree step error, the worst and mean spacing error and the frequency spread (about 9 CPU-minutes) |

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
chose (`code_n6`, `code_n9`). The ring bench reads each band from 0.3 to 0.9 V in tenths, which the range,
overlap and tuning figures use, and at 0.1 and 1.1 V, so that the model's tuning curves run over the pump's
whole output range and the trim's test step or acquisition past 0.9 V reads a measured curve (design review
U7); the model holds a curve's end value only beyond 0.1 and 1.1 V.

The PFD-and-pump bench `pfd_cp_slope.sp` holds vctrl at 0.5 V and slides the feedback 20 ps a cycle past
the reference, at code 16 in step 0 and again in step 3, with a 5 ps time step, and prints the net charge of
each reference cycle at eleven offsets from about -100 to +100 ps at the PFD's pins. The bench prints the
least-squares slope over the points within 100 ps of the balance point over the pump's DC current
(`pump_slope_low_ratio`, `pump_slope_high_ratio`). The model takes the pump's small-signal gain near lock as
the same fitted slope of its charge per cycle at the lock point, and adds, at each PFD reset, the measured
charge beyond what the DC currents give over the ideal PFD's pulses, linear in the pump current through the
two runs. The bandwidth and peaking rows take that small-signal gain (`pump_gain_near_lock_<gain>_n<N>` over
the DC current), and the bench prints the same trimmed loops on the DC current beside them
(`bw_<gain>_dc_n<N>_mhz`, `peaking_<gain>_dc_n<N>_db`). The `loop` and `temperature` benches run the coarse
`pfd_cp_gain.sp` (45 ps a cycle over about -180 to +180 ps, 20 ps step), which costs a third of the CPU.

The start bench `vco_start.sp` runs the ring with its bias, its eight buffers and lane loads with the ring's
nodes parked and both enables rising at 2 ns, as at a wake from power-down, at band 4 and VP, for 0.8 us. It prints `ring_start_ns`, the end of the last period more than 0.5% from the mean
period of the last 100 ns, and `search_margin_ns`, the time from that point to the 126th ring cycle, which
comes before the band search's first count at N = 6 (the sequencer requests that count on its 24th fb edge
after reset). The model's cold start takes `ring_start_ns` as the time from `bias_en` to a running ring.

At power-up `bias_en` is high from reset, so the ring is enabled while the supply rises and is not parked
first. Its single-ended path through both halves of the four stages holds eight inversions, so it has two
static states with both halves of every stage equal, which the weak latches cannot break. Each stage
therefore has two small PMOS devices in series from vdd, gated by its p and n nodes, into a detector node
that a copy of the fixed reference drains, and either static state holds two stages with both halves low.
While that node is high a kicker runs, a NAND and two inverters at L = 1 um, and each of its rising edges
reaches the parking logic through a 30 fF capacitor and parks the ring for a few ns with the tuned share
off (parking devices of 0.7 and 1.8 um, each node with an off dummy of the other type). The ring then starts
from the parked pattern as at a wake. The capacitor keeps the kicker out of every operating point, so no DC
loop passes through the ring's metastable point. The crossings of a running ring keep the detector node
under 0.13 V (tt, ss, ff, tt at -40 C, ss at 1.14 V and -40 C, ff at 1.14 V and -40 C and ff at 1.26 V and 125 C,
each in band 0 at 0.1 V, band 4 at 0.6 V and band 7 at 1.1 V, run AE). The `stall` bench starts the ring with its bias, buffers and
lane loads in one static state at its operating point with `en` high, at band 4 and VP, and counts the
rising edges of p0 from 50 to 100 ns (`ring_edges`, row `ring_leaves_rest_state` at every corner and
`ring_leaves_rest_state_mismatch` over three mismatch samples at tt). The `powerup` bench ramps the supply
from zero in 20 ns with every analog block on transistors and `bias_en` high, at the reset band and code
with preset and hold high as during calibration, and counts the rising edges of p45 from 150 to 250 ns (row
`ring_runs_after_powerup`); it started the ring on the cells before the kicker too, so only the `stall`
bench shows the repair. In run AD the `stall` bench gave 21, 19 and 24 rising edges at tt, ss and ff and
21, 22 and 22 in the three samples, and the `powerup` bench 38, 23 and 48. Run AE left both static states
at tt, ss and ff, over eight mismatch samples at tt and at the 18 crossings of tt, ss and ff with 1.14 and
1.26 V and -40, 27 and 125 C (17 to 25 rising edges of p0 from 50 to 100 ns), and the whole loop with tie
cells for its enables started from a 20 ns ramp at tt at -40 and 125 C (45 and 50 rising edges of p45 from
150 to 250 ns). The kicker's loads slow the ring by 1.1% at band 4 and 0.6 V and 1.5% at band 7 and 1.1 V
(tt, ss and ff, run AE).

The same bench then estimates the random jitter at 562.5 MHz (`jitter_ps`) in the loop that the model trimmed
at N = 9, at its band, lock voltage and code. ngspice has no periodic noise analysis and its devices are
silent in a transient, so the figure is an estimate from the impulse sensitivity function and `.noise`,
never a simulated random jitter. Each source is written to `hualock.noise` in the run folder, and the model's
`jitter` scenario shapes it by the loop and integrates from 10 kHz to 31.25 MHz.

| Source | Bench | Method |
|---|---|---|
| `ring_devices` | `vco_isf.sp`, `vco_node_noise.sp` | 20 charge kicks of 3 fC spread over one cycle of p0, each read against an unkicked copy of the ring, and one repeated at 6 fC (`isf_linearity`); the ring's own devices' noise into p0 from `.noise` with the ring held at 24 instants of the cycle; eight equal nodes |
| `bias_chain` | `vco_chain_noise.sp` | `.noise` of the ring with its bias, its nodes held in one static state, vtune as the input and the stage's pull-up and pull-down currents as the output, the ring's own devices left out |
| `pump` | `cp_noise.sp` | `.noise` of the pump at the trimmed code with up and down on, seen through the reset pulse's window |
| `filter` | `lpf_noise.sp` | `.noise` at vtune with the pump's output open |
| `reference`, `divider` | `pfd_noise.sp`, `div_noise.sp` | `.noise` of each gate on the edge's path at its switching point over its slew, as sampled timing noise at 62.5 MHz |

The bench prints each source's jitter and share of the variance (`jitter_<source>_ps`, `jitter_<source>_pct`),
and `jitter_spectra.txt` in the run folder holds the shaped spectra that `scripts/plots --jitter-spectra`
draws.

The `loop` bench (`scripts/characterise loop`) measures the blocks that the model reads (ring, divider, PFD,
the PFD with the pump near lock, pump, filter and bias). It runs the ring bench twice, never whole: every
band at VP (0.4 V) for the band that the 16 N - 2 search rule keeps, and then that band and band 4, the
sequencer's band at reset, over the whole grid with the vtune input. The divider runs for its delays alone.
The transistor runs below start as soon as the ring and the divider are measured; the model's phase steps
start once the parameter file, which holds those two bands, is written. The runs:

| Run | Blocks on transistors | Behavioural | Logic | Figures |
|---|---|---|---|---|
| Settling run, 3 us | PFD, pump, filter, bias, kit buffers, the divider's output buffer and fb line | oscillator and divider, fitted to the ring's tuning curve, input capacitance and the divider's delay at the corner | d_cosim (Verilator), automatic gain, band and code overridden | `lock_cycles`, `phase_error_ps` |
| Ten-cycle run | every analog block | none | steady lock outputs from sources through kit buffers | `count_errors`, `correction_ratio`, `power_mw` |
| Phase steps, low and high gain | as the settling run | as the settling run | d_cosim, fixed low or fixed high gain | `overshoot_<gain>_spice_pct`, `settling_<gain>_spice_ns` |
| Model phase steps | none | the model on the bench's own parameter file | Verilated RTL, fixed low or fixed high gain | `overshoot_<gain>_model_pct`, `settling_<gain>_model_ns`, `overshoot_error_pct`, `settling_error_pct` |

The behavioural divider's edge lags the ideal one by the div bench's clock-to-fb delay less its output
buffer's own delay (`tclk_fb_ps` less `tbuf_ps`), and the kit's buf_8 with the fb line's 60 fF adds the
rest, so the PFD and the logic see the divider's edge as it leaves the divider.

The settling run starts from the band that the search rule keeps, code 23 (among the codes that the trim
picks at N = 9, 19 at ff to 26 at ss) and the filter preset to VP, with the logic in automatic gain. The phase steps start in lock at
N = 9 with vctrl held at the lock voltage for the first 120 ns, and move the reference 30 degrees earlier
at reference edge 22 (low gain) or 40 (high gain), and run 1.4 us (low gain) or 0.7 us (high gain) past the step. The overshoot is the error's excursion past zero and the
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
operating point of the same deck without its buffers and divider, which start from zero, and its ring nodes
start from the ring bench's parked pattern. The ring's enable is held low for the first 3 ns, so its release
timer starts empty and the bypass charges the filtered references back after the zero start, which pulls
them through the starving devices' gate charge. A transmission gate in the testbench holds vctrl for the
first 150 ns while the ring settles. The power figure
is the supply power of every analog block and the kit buffers over the last four reference cycles. It does
not include the logic, which runs in d_cosim.

`make budget` (`scripts/characterise budget --corner tt`) is a short check of the loop filter and pump
against the plan's "Loop budget": it runs the pump and filter benches at tt (about 80 s of CPU), writes a
parameter file with their figures and the oscillator, divider, phase detector, charge per cycle and bias of a
whole tt run (`tests/cases/tt.params`, copied from the run folder of the `blocks` bench of run AF), and runs the
model's trim and bandwidth scenario on it. It fails when the trimmed low-gain bandwidth at N = 6 or 9, on the
pump's small-signal gain, lies more than 13% from 2.6 MHz, its peaking exceeds 1.0 dB, or a trimmed code is
under 12. `make test` runs it.

Two faults are planted by the sign-off in a copy of the project (`[[fault]]` in `signoff/hualock.toml`, patches
in `tests/faults/`): `trim_rounds_down` (the trim rounds its code down, caught by the logic bench) and
`c1_plate_missing` (one of the four plates of the filter's C1 left out, which raises the trimmed low-gain
peaking at N = 9 from 0.97 to 1.25 dB and is caught by `make budget`; figures from `make budget` and from
the same check on a patched copy, both outside CI on commit 5d79762).

The `temperature` bench (`scripts/characterise temperature`) runs the ring with its buffers, the pump, the
filter, the bias and the PFD with the pump near lock at -40 and at 125 C at the corner's process and supply
(a `.temp` line ahead of each deck overrides the corner's), and the PFD, the divider and the ring's start
once at the corner, and writes a parameter file for each extreme. It prints the range and band overlap at both extremes, the ring's drift, the lock-voltage
margin after a swing (`hold_margin_mv`: the band that the search rule keeps at VP at one extreme, and the
control voltage that holds N times 62.5 MHz in that band at the other, for N = 6 to 9 and both directions),
and the bandwidths of a loop whose code the model trims at one extreme and which runs at the other, on the
pump's small-signal gain at the running extreme (`bw_low_mhz`, `bw_high_mhz`, N = 6 and 9, both directions).

`make crossings` (`scripts/crossings`, outside CI) runs every block bench at ss, 1.14 V, -40 C; ff, 1.14 V,
125 C; ff, 1.26 V, 125 C and ss, 1.26 V, -40 C, each with the passives at their own corner and at the
opposite one, runs the model's trim and bandwidth at each case and writes `doc/crossings.rst`.

The `logic` bench (`scripts/logic-check`) runs the logic bench around the model (the Verilated RTL in the
event-driven loop on `tests/cases/typical.params`, 17 self-checking scenarios, `failures` and `cases`) and
the Icarus reset test of the whole logic with its register block (`reset_unknowns`). `make logic-check`
exits non-zero when a scenario is missed or the bench cannot run. The sign-off runs it as
`scripts/logic-check --figures`, which exits non-zero only when the bench cannot run, prints no `failures`
figure or contradicts its own exit status, so that a missed scenario reaches the `logic_bench` row as its
figure. The scenarios include a wake from power-down after the band and
trim overrides were cleared, after an odd and an even number of register transfers, and two restart writes
inside one transfer, which must give one restart.

## The whole transistor loop

`make loop-full` runs every analog block on transistors with the logic in d_cosim, at tt and N = 9, from
zero (uic) with the filter's and the pump's tracking nodes at VP, since the whole deck has no reliable
operating point. The supply steps from zero with the ring enabled (uic), which is not the ramped start of a
power-up. The ring runs in band 6 from the search rule with code 23 preset, for 1.6 us. In run U (commit 9432119, 3567 s of CPU for the deck) the loop declared
lock at 0.71 us and held it for the last 55 reference cycles. The phase error settled with the feedback
ahead of the reference: -130, -151, -166 and -172 ps at 0.87, 1.06, 1.25 and 1.54 us, over the 100 ps of the
static phase error row, which the settling run meets. The offset is the loop tracking the ring's drift: vtune
falls by 5.3 to 6.5 mV per us from 0.9 to 1.6 us while the ring's filtered lines still settle after the start,
and holding that ramp on the filter's 39.1 pF at code 23 (19.8 uA) takes an offset of C dV/dt T / I, 175 ps
over 1.5 to 1.6 us against 172 ps measured (read from run U's waves outside CI; doc/failures.rst; the ring's
load on vtune itself is 0.3 to 0.5 nA). It fades with the filters' 4 us, and the chip's cold start spends
about 6 us in calibration before it locks, but no longer run has shown it fall under 100 ps
(signoff/pending, `full-loop-phase-error`, `ring-lines-running`). The supply
power over the last four cycles was 3.44 mW. The same deck with the first bias-timed release (commit 5063df5,
which missed at ss, 1.14 V, -40 C) also locked and held for its last 56 cycles, at 3.44 mW and 4474 s of
CPU. Before the release followed the bias, the deck never locked in 1.6 us (design review V4).

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | One block a file, hand-written SPICE subcircuits |
| `benches/` | ngspice testbenches of the blocks, the loop decks, and the behavioural models of the development loop |
| `rtl/` | Gain-control logic, sequencer, calibration and APB register block in SystemVerilog, and the d_cosim wrapper |
| `tb/` | RTL testbench of the logic and the Icarus reset test |
| `model/` | The C++17 loop model: library, header, command line, logic bench around it and its tests |
| `scripts/` | `characterise`, `crossings`, `mismatch`, `parameters.py` (the model's parameter file), `noise.py` (noise sources, their file and the ring's bias chain), `isf.py` (the ring's impulse sensitivity and node noise), `loopnoise.py` (pump, filter, reference and divider noise), `quadrature.py`, `logic-check`, `reset-test`, `benchmark`, `plots`, `tables`, `logic-bench` and the measurement library |
| `tables/` | gm/ID and delay tables, generated by `scripts/tables` |
| `signoff/` | Sign-off configuration, the locked limits and the open-items list |
| `doc/` | Design review, register map, design failure notes and the crossings page (generated by `scripts/crossings`) |
| `tests/` | Unit tests of the scripts and measurements; test inputs in `cases/`, planted faults in `faults/` |
