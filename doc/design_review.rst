Design review
=============

The Hualock architecture was reviewed twice before design work, by reviewers who had only the specification
and the architecture. The first review gave findings R1 to R12, and the architecture was fixed for each. The
second gave cases S1 to S5, which are taken up here against the blocks as built. After the first transistor
loop a third review gave T1 to T9, and a review of the calibrated loop gave U1 to U12; U13 was found while fitting the model to the settling deck. A fifth review, of the loop's own bandwidth and of the ring ahead of its layout, gave V1 to V4 and W1 to W4, and V5 was found at power-up. Each row names the test or run that covers it, or the later part that brings one. "Not built yet" rows are
also on the open-items list (signoff/pending).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The loop was sized by crossover, while the rows judge the closed-loop -3 dB bandwidth and peaking
       (3.69 MHz and 2.09 dB in low gain).
     - serious
     - Sized for 2.45 and 5.2 MHz -3 dB with peaking near 1 dB: 25 uA at code 16, R 16 k and 8 k, C1 38 pF,
       C2 0.7 pF, R3 10 k, C3 0.3 pF.
     - `blocks` bench prints ``lin_bw_low_n9_mhz``, ``lin_peaking_low_n9_db`` and the high-gain pair from the
       measured pump, filter and oscillator gain at each corner (untrimmed). The measurement has a known-answer
       test on a second-order loop and on the example set of Hualock architecture, Loop budget (tests/test_measure.py). The model's
       rows after trim are printed by the same bench at every corner, and the model's own measurement has a
       known-answer test on a second-order loop (``test_response``).
   * - R2
     - Calibration windows timed in the fb domain accept bands up to 12.5% fast and spread the trim code.
     - serious
     - Windows timed in the reference domain, Johnson prescaler and 10-bit counter, count rule 16 N - 2.
     - RTL testbench case h sweeps the oscillator in 0.5% steps across a band edge, and case i sweeps ideal
       codes 8 to 28 with 20 start phases each (the code is the rounded ideal). The logic bench around the
       model repeats the band-edge sweep. The `loop` bench picks its band by the same rule from the transistor
       ring at VP. The flow's ckosc constraint is not built yet.
   * - R3
     - A 3-bit bank with 15% steps cannot span ss to ff.
     - serious
     - Bands tune about 40% with steps of 25% or less; ring bias from the beta multiplier.
     - `blocks` bench prints ``osc_min_mhz``, ``osc_max_mhz``, ``band_overlap_pct`` and ``osc_span`` at tt, ss
       and ff on the schematic with wire loads. The extracted ring comes with the layout.
   * - R4
     - Only the reference passed through an input buffer, so fb lagged by 105 to 218 ps.
     - serious
     - Identical input buffers on ``ref_in`` and ``fb``.
     - `pfd` bench prints ``skew_ps``; the settling run prints ``phase_error_ps`` at every corner.
   * - R5
     - The whole transistor loop takes about 38 minutes a corner.
     - serious
     - Two-run split in CI; whole loop as ``make loop-full``.
     - Each bench prints its CPU time (``cpu_*_s``). ``make loop-full`` is recorded in the README.
   * - R6
     - dn stays on for about 90 ns after the last reference edge, stretching relock.
     - serious
     - ``miss`` in the PFD holds the pump within one cycle; a violated phase window raises the step.
     - `pfd` bench prints ``tmiss_ns``. The `pfd_cp_stop` bench stops the reference in lock and prints the
       charge delivered before hold (``q_stop_fc``, 216 fC at tt, 5.7 mV on C1). The model's relock row at
       every corner and N with 16 return phases, with the pump held on the logic's hold or on ``miss``.
   * - R7
     - The fb domain sampled the reference Gray count as it changed.
     - serious
     - Gray counter on the falling reference edge.
     - Logic bench case a: offsets -0.5 to +0.5 ns with a synchroniser model that resolves at random within
       200 ps, d = 0 and lock held for 1000 windows.
   * - R8
     - ``hold`` high through the trim would give a zero test difference.
     - minor
     - ``test`` overrides ``hold``.
     - `cp_hold` bench: ``itest_ua`` with hold and test high equals the up current.
   * - R9
     - A reference lost inside a count window stretched it silently.
     - serious
     - The open step aborts and repeats.
     - RTL testbench case j: 0.1 us and 2 us dropouts in each of the six count windows leave band and code as
       in the undisturbed run. The logic bench around the model repeats the case.
   * - R10
     - A calibration that cannot succeed was reported done.
     - serious
     - Band 0 counted when every step fails, cal_fail, 2 us lock time-out.
     - RTL testbench case k (band 0 too fast, band 7 too slow, each beside a passing case, and the lock
       time-out). The logic bench around the model runs a ring too slow in every band: cal_fail, one retry,
       cal_fail held and the pump held.
   * - R11
     - The trim step is Itest (R + Rp), not Itest R.
     - serious
     - rppd ladder so Rp tracks R, switch under 1% of R, K includes R / (R + Rp).
     - `lpf` bench prints ``rp_kohm``, ``rswitch_ohm`` and ``r11_ratio`` (measured step over Itest (R + Rp)).
   * - R12
     - The ten-cycle run cannot give the static phase error.
     - minor
     - Static phase error from the settling run.
     - ``phase_error_ps`` comes from the settling run, and the bench log says so.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix or status
     - Test or run
   * - S1
     - A repeated trim (restart, change of N, retry) runs at the code that the last trim set, so the new
       code is wrong by the ratio of the two codes and the low-gain bandwidth falls a third.
     - serious
     - Fixed. The sequencer loads the fixed trim code (30 since T5; 28 before) and gain step 0 before every trim, on restart,
       change of N and retry too.
     - Logic bench around the model: two restarts give the same code. The RTL testbench restarts and changes
       N (case l).
   * - S2
     - The band chosen at start-up leaves about 5% of tuning for later drift, and nothing recalibrates.
     - serious
     - Closed by the `temperature` bench. The band that calibration picks at one extreme must hold N times
       62.5 MHz inside 0.3 to 0.9 V at the other, for N = 6 to 9 and both directions.
     - Row lock_hold_temperature (``hold_margin_mv``) at every corner.
   * - S3
     - Lock stayed high through a reference dropout, so a relock time could read zero.
     - serious
     - Fixed in the logic: lock clears when the reference-loss detector asserts hold.
     - Logic bench case d (lock cleared, relock only after the full lock conditions). The model times relock
       from the first returned reference edge and fails a run in which lock never fell (model tests,
       ``test_measure``).
   * - S4
     - With ``test`` at code 16 the control node needs up to 1.05 V at fast, hot, low supply and low R.
     - serious
     - Fixed with T5 below. The code unit was halved and the trim ran at code 28, or at 14 when a coarse
       count shows a large step (30 and 15 since T5).
     - `lpf` bench prints ``vtest_v``: 0.837, 0.815 and 0.875 V at tt, ss and ff (run G in the README). At ff, 125 C and 1.14 V the
       full code reaches 0.953 V with up and down still within 2.6% (own deck outside CI), and the coarse
       count halves the code there when the ring is fast.
   * - S5
     - Timing sign-off gave ``fb`` no overspeed period, though it runs above 62.5 MHz in calibration.
     - serious
     - Not built yet. The flow constrains ``fb`` at each timing corner to the fastest measured oscillator
       frequency over 6.
     - Comes with the flow.

Review of the first transistor loop
-----------------------------------

The first transistor loop was reviewed against the revised architecture and its measured figures. T1, T2
and T7 were answered by a bias that is nearly flat over temperature, held band-bank plates and the
`temperature` bench.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix or status
     - Test or run
   * - T1
     - The ring runs 60 to 85% faster at 125 C than at -40 C at the same band and control voltage, which the
       sign-off corners hide.
     - serious
     - Fixed in the bias and the ring. The ring's fixed current is a Vgs over rppd that falls 28% from -40 to
       125 C, and the V-to-I's degeneration has a share of rsil. The drift at a fixed band and control voltage
       is now -6.6 to +6.7% over process and supply (1.8% or less at tt), against the plan's 5%, because the
       ring's own drift follows the supply (signoff/pending, ``ring-drift``).
     - Rows osc_low_end_temperature, osc_high_end_temperature, band_overlap_temperature and
       lock_hold_temperature on the `temperature` bench at every corner, which also prints ``drift_pct``.
       ``make crossings`` gives the range at the eight crossing cases.
   * - T2
     - Switched-out band capacitors float, and the ring crept from 555 to 580 MHz at ss in the ten-cycle run.
     - serious
     - Fixed. A weak PMOS holds every switched-out bottom plate near vdd.
     - The ring bench prints ``band_settle_ns``, the settling within 0.5% after a change from band 0 to band 7
       and back, and row transistor_correction at every corner. The ring's start is now timed with its bias
       from zero (V4).
   * - T3
     - Overlapping runs counted each other's CPU.
     - minor
     - Fixed. Each ngspice run's CPU is taken from its own process.
     - tests/test_spice.py runs two overlapping children of 0.3 and 0.6 s and gets 0.315 and 0.618 s. Every
       bench prints ``cpu_<run>_s``, and the README gives the CPU of each bench.
   * - T4
     - A 2.45 MHz trim target left 6% below the window, and codes near 8 step by 12.5%.
     - serious
     - Fixed. The trim targets 2.6 MHz and rounds to the nearest code. The pump's code unit was halved, and the
       model's trim chooses codes of 18 to 26 over tt, ss and ff and N = 6 to 9 (run G in the README).
     - Model rows bandwidth_low_n6, bandwidth_low_n9, bandwidth_high_n6 and bandwidth_high_n9 on the `blocks`
       bench at every corner, with the codes that the model's trim chose. ``make crossings`` has not yet run on
       the ring that is flat over temperature (signoff/pending, ``crossings``).
   * - T5
     - The trim's test step left the pump's linear range, or left too few counts.
     - serious
     - Fixed. The trim runs at code 30 and halves it to 15 after a 16-cycle coarse count whose difference,
       scaled to 64 cycles, is 192 or more. At code 28 the quiet ring, whose oscillator gain at ss is lower,
       left count differences of 94, 78 and 107 or more at tt, ss and ff (run Q), one count or two under the
       budget at ss. Code 30, with the trim constant scaled by 30/28 (5786 sixteenths), gives 101, 84 and 114
       (run V), keeps every trimmed code at ss and ff and moves tt at N = 6 from 22 to 21 (2.54 against 2.67
       MHz); the test step's control voltage is 0.865, 0.843 and 0.904 V at tt, ss and ff (run V). The test step's control voltage rises by about 7% of its step above VP, which
       takes it further past 0.9 V at ff, 1.26 V, 125 C with bcs passives (0.9006 V at code 28 in run N); the
       ring's curve is now measured there (U7), and the pump's current beyond 0.9 V is still held at its 0.9 V
       value in the model. At the eight crossings (doc/crossings.rst, commit 5d79762) the smallest difference is
       86, and the test step ends over 0.9 V at three cases, 0.905 to 0.931 V, against one at code 28
       (signoff/pending, ``trim-step``).
     - `lpf` bench ``vtest_v`` at every corner, the model's ``trim_diff_nN``, trim cases in the logic bench and
       in the RTL testbench (case i, ideal codes 8 to 28 with 20 start phases).
   * - T6
     - A band nearest the target at a mid-range VP needs a fourth count and leaves the lock voltage at 0.34 V.
     - serious
     - Fixed in the logic and the filter. The search keeps the fastest band at or below 16 N - 2, and VP is
       0.354 of the supply, 403 to 448 mV over the corners and supplies. Band 0 of the present ring runs
       374.7 MHz at VP at ff, above the 367.2 MHz target of N = 6, so calibration fails there until the ring
       is repaired (signoff/pending).
     - `lpf` bench ``vp_mv``, ``vp_1v14_mv`` and ``vp_1v26_mv``. Row lock_hold_temperature waits for the
       temperature bench.
   * - T7
     - The pump current doubles from -40 to 125 C, so a loop trimmed at one extreme misses its bandwidth at
       the other.
     - serious
     - Fixed. The pump takes 0.3 of the beta multiplier's rising current and 0.7 of the falling current, and
       moves by under 2% from -40 to 125 C at tt.
     - Rows bandwidth_low_temperature and bandwidth_high_temperature on the `temperature` bench: the model trims
       at one extreme and the linear loop runs at the other, N = 6 and 9, both directions.
   * - T8
     - The benches would grow past the CPU budget.
     - serious
     - Open. Each run's CPU is its own (T3), the ring bench's 56 tuning points run 14 ns each, the phase steps
       start in lock in short runs beside the settling run and end 1.2 and 0.7 us after their step, the loop
       bench takes its band and tuning curve from the ring bench that the model needs anyway, and the
       ten-cycle run times its reference from its own feedback edge after at most two start-voltage searches.
       In ``.ci/run`` on a clean clone of 76c04c8 the benches still took 416 CPU-minutes and the whole run 65
       minutes (393 and 62 on f1018da, on a machine then 25% faster for the same settling deck). Three attempts
       on the settling deck's cost, recorded in doc/failures.rst, showed that PSP's evaluation at the
       switching edges holds 90% of it, and that 377 of the deck's 594 transistors sit in the PFD.
     - The CPU of each bench in the README; ``cpu-budget`` in signoff/pending.
   * - T9
     - A cold start timed to the last rising edge of lock passed a run in which lock fell and never returned.
     - minor
     - Fixed. Lock must stay high for 2 us after the timed edge, or the run gives no figure and the model
       exits non-zero.
     - Model tests (``test_measure``): a lock that rises at 0.7 us and falls at 1.0 us fails, and the Verilated
       cold start through a logic stub whose lock rises at 688 ns and falls at 992 ns fails.

Review of ring noise and matching
---------------------------------

Before the ring is drawn, its random jitter was estimated on the schematic at tt from the impulse
sensitivity of a ring node, the noise of every device at that node and the bias chain's noise referred to
vtune, and its quadrature spacing was run over seeded mismatch samples. U11 and U12 came from those runs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - U11
     - The jitter row (14 ps) failed by about 2.4 times: 34.8 ps at tt, 98% of it from the ring's shared
       bias chain (354 nV/rtHz referred to vtune at 1 MHz, 210 nV/rtHz white), whose largest sources were
       the 1 um by 0.26 um input diode mirrored 42 times into every starving NMOS, the tuning diode and its
       copy, the nbias pass switch and the bias block.
     - serious
     - Fixed. The fixed share of the starving current reaches the ring through two RC filters of 400 kohm
       and 10 pF (about 40 kHz), shorted for 0.28 us after enable, and the tuned share comes from a V-to-I at
       16 times the first one's current. No switch sits in series with a bias line. The bias chain gives
       16 nV/rtHz white and 39 nV/rtHz at 1 MHz referred to vtune at tt, and the estimate is 7.50, 6.76 and
       6.58 ps at tt, ss and ff, of which the bias chain gives 4.74, 4.91 and 5.05 ps (run G in the README).
     - `blocks` bench ``jitter_ps`` at every corner with each source's share
       (``jitter_<source>_ps``, ``jitter_<source>_pct``) and the bias chain's ``chain_white_nv`` and
       ``chain_1mhz_nv``, the phase-noise plot by source (doc/plots/phase_noise_tt.png), and the unit tests
       of the noise file, the bias chain reading, the kick sensitivity and the model's integration.
   * - U12
     - The quadrature spacing error reached 3.41 degrees over 12 seeded samples at tt (4 allowed), and the
       frequency at fixed band and vtune spread by 4.8%, from the small input diode that set the current of
       the whole ring.
     - serious
     - Fixed on the schematic. Switching the kit's mismatch off by group showed that the lane buffers' input
       devices set most of the spacing error and the shared references most of the spread. The buffers'
       input devices are 9 (NMOS) and 2.25 (PMOS) times larger at the same W/L, and the ring's references
       carry 100 to 300 uA instead of 24 uA. The worst spacing error was then 2.51 degrees (mean 1.20, run
       H). The buffers' first NMOS and second stage are now longer at the same W/L, and the ring's two
       reference diodes 1% narrower to hold its frequencies: 2.17 degrees worst (mean 1.11) and a standard
       deviation of 1.77% (run M in the README), against 2.5 degrees and 2%.
     - ``make mismatch`` (outside CI): 20 seeded samples at tt with each sample's spacing error and
       frequency, the worst and the spread. The quadrature row waits for the extracted ring.

Review of the calibrated loop
-----------------------------

The calibrated loop was reviewed before its blocks were drawn, on its CPU in CI and on the checks that could
pass by leaving a case out.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix or status
     - Test or run
   * - U1
     - An extracted ring at 0.8 of the schematic's speed loses band 7 at ss, since the schematic carried only
       about 5 fF of wire per node.
     - serious
     - Open until the ring is drawn. The starving current is the ring's one re-centring knob, and band 7 tops
       out at 651 MHz at ss and -40 C (signoff/pending, ``range-margin``).
     - Row ring_top on the extracted ring, and the temperature rows with the extracted ring in every bench.
   * - U2
     - A switched-out band plate swings to 1.6 to 1.8 V, above the supply, around a hold device that centres
       it on vdd.
     - serious
     - Fixed. Each switched-out plate is held at mid-supply through a weak transmission gate from a
       class-AB follower pair on an rppd divider that draws current only while en is high. The plates stay
       between the rails at every corner and temperature extreme, at least 65 mV inside them, and the ring
       settles within 2.2 to 6.4 ns of a band change (ring bench on standalone corners, doc/failures.rst,
       "Band plates tied together through the mid-supply node"). Band 0 has every capacitor in, so the
       benches read the plates in band 4 and band 7.
     - The start bench prints ``plate_low_b4_v`` and ``plate_high_b4_v``, and the ring bench
       ``plate_low_b7_v``, ``plate_high_b7_v`` and ``band_settle_ns``, at every corner (`blocks` bench).
   * - U3
     - Only the ring and the buffers carried estimated wire loads, and 1 fF on the PFD's RC node moves its
       reset pulse by about 7 ps.
     - serious
     - Fixed. The pump, filter, divider, bias and PFD carry wire loads sized from a floorplan of the blocks
       at 0.2 fF/um, with the basis beside each. The pump's down gating lines are half the length of its up
       lines, since the two paths have equal edges only at that load ratio, and the divider's output is a
       buf_8 for its 300 um fb line. The PFD's reset capacitor is part cap_cmim and part PMOS gate, and its
       pulse, lengthened for a linear pump (V1), is 529 to 794 ps over the corners, extremes and crossings.
     - `cp`, `lpf`, `div` and `bias` benches at every corner (`blocks` bench), and the `div` bench at the eight
       crossings outside CI.
   * - U4
     - A temperature case that could not be computed was left out, so its row passed on the other cases.
     - serious
     - Fixed. The `temperature` bench prints every case it can compute and then exits non-zero, naming each
       case that it could not.
     - Unit tests in tests/test_characterise.py: one with a trim that failed at one extreme, one with every
       band too fast at one extreme, and one in which every case is computed and the bench passes.
   * - U5
     - At wake, the register crossing's send side still held its request and the set from before power-down,
       so after an odd number of transfers the sequencer took the old overrides and skipped calibration.
     - serious
     - Fixed. The send side is cleared while bias_en is low.
     - Logic bench cases (model and RTL testbench case m): lock on band and trim overrides, power down, clear
       both, wake, after an odd and an even number of transfers. The odd case failed on the RTL before the
       fix; the even one passed before it too and guards a fix that would depend on parity.
   * - U6
     - CI would approach its two hours with the layout, and 382 of the settling deck's 594 transistors sat in
       the PFD.
     - serious
     - Fixed in part. The loop bench's ten-cycle run makes one start-voltage search instead of two, and the
       PFD has 239 transistors instead of 384: RC windows from edge-set latches, static registers for early,
       late and miss, and a copy of a clock pin's load in place of the dummy flip-flop (README, "Phase
       detector"). The CPU that remains over the plan's budget is listed (signoff/pending, ``cpu-budget``).
     - The CPU of each bench in the README.
   * - U7
     - The model holds the ring's frequency at its end values outside 0.3 to 0.9 V, so a trim step past
       0.9 V reads too small a count difference.
     - moderate
     - Fixed. The ring bench reads every band at 0.1 and 1.1 V as well as 0.3 to 0.9 V, so the tuning curves
       in the parameter file run over the pump's whole output range, and the model holds a curve's end value
       only beyond 0.1 and 1.1 V. The model still measures the time that vtune spends outside the grid while
       the trim's test current is on and prints it as ``trim_extrapolated_nN_ns``, which is 0 at every N at
       tt (run W in the README). At tt band 7 runs 777 MHz at 0.9 V and 833 MHz at 1.1 V, where the held
       curve gave 777 MHz, and band 0 273 MHz at 0.1 V against 284 MHz at 0.3 V (run W); the tt cold start
       moved from 5.79 to 5.87 us at N = 9 with the measured ends.
     - Model tests ``test_trim`` (every trim case stays on the grid, and a grid that ends half way to the test
       step is flagged for some 1.7 us) and ``test_loop`` (interpolation between 0.1 and 0.3 V and between 0.9
       and 1.1 V, and the end values held beyond); the parameter tests read nine-point grids.
   * - U8
     - Restart crossed as a toggle, so two restart writes inside one transfer cancelled.
     - minor
     - Fixed. A restart write is held as a request and sent once with the next set.
     - Logic bench cases (model and RTL testbench case n): two restart writes inside one transfer give one
       cold start. Both failed before the fix.
   * - U9
     - The settling deck loaded vtune with 50 fF against the ring's 60 fF, drove the PFD from an ideal divider
       with no delay, and the model lacks the pump's extra charge per cycle near lock, so settling agreement
       read 18.8% at ss.
     - moderate
     - Fixed. The settling deck takes the ring's measured input capacitance and the divider's measured delay
       at the corner, with the kit's buf_8 and the fb line's 60 fF after the behavioural divider, and the
       model takes the pump's charge per cycle against phase offset near lock from the ``pfd_cp_gain`` bench
       at two pump currents and adds what it delivers beyond the DC currents at each PFD reset. On the loop
       bench's phase steps the overshoot difference is 6.7, 8.4 and 7.0% and the settling-time difference
       7.0, 5.6 and 4.7% at tt, ss and ff (run Q), inside the plan's 10% since the longer lock pulse made
       the pump linear near lock (V1). With the lean PFD's short pulse the overshoot difference was 16.7% at
       ss (run N).
     - Rows agreement_overshoot and agreement_settling on the `loop` bench at every corner; model test
       ``test_loop`` (charge per cycle, small-signal gain).
   * - U10
     - ``make logic-check`` exited 0 when cases failed, and the loop bench exited 0 when a phase-step
       simulation failed.
     - minor
     - Fixed. Both exit non-zero. The sign-off's own ``logic`` bench runs ``scripts/logic-check --figures``,
       which exits 0 on a miss that the bench counted, so that the miss reaches the ``logic_bench`` row as
       its figure and the planted trim fault is judged.
     - tests/test_logic_check.py runs a copy of the check on stand-ins whose bench misses a case, in both
       modes, and tests/test_characterise.py runs the loop bench with a phase step whose simulation fails.
   * - U13
     - Found while fitting the model to the settling deck: the pump's net charge per reference cycle grows
       with the phase offset near lock 1.42 to 1.69 times as fast as its DC current in step 0 and 1.22 to
       1.51 times in step 3 (``pump_gain_near_lock_*`` of the model on the ``pfd_cp_gain`` bench's tables), so
       the trimmed loop's small-signal bandwidth on transistors is 3.65 to 4.46 MHz in low gain and 6.20 to
       8.02 MHz in high gain (``bw_*_near_lock_*``, run J, blocks), over the 2 to 3 and 4.5 to 6 MHz of the
       bandwidth rows, whose figures take the DC current.
     - serious
     - Fixed by V1. The excess was the pump's own, and only the lock pulse set it on the present pump: one
       stronger stage per steering gate took the slope from 1.15 to 1.63 to 1.08 to 1.22 but raised the net
       current of overlapping pulses (Design failures, "Pump gain near lock above its DC current"), while a
       lock pulse of 529 to 794 ps brings it to within 7% of the DC current everywhere (run S).
     - The blocks bench's ``pump_slope_low_ratio`` and ``pump_slope_high_ratio`` and the bandwidth rows at
       every corner.

Review of the loop's own bandwidth and of the ring ahead of its layout
-----------------------------------------------------------------------

After the quiet ring, the lean PFD and the band plates, the trimmed loop was checked on the pump's
small-signal gain near lock, and the ring was started with its bias from zero as the chip starts it. The
runs named here are those of the README ("Results").

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix or status
     - Test or run
   * - V1
     - The bandwidth rows were met on the pump's DC current, but the 150 to 250 ps lock pulse was shorter
       than the pump's switching, so its charge per cycle near lock grew 1.3 to 2.4 times as fast as the DC
       current, and the trimmed loop on transistors ran at 3.35 to 6.28 MHz in low gain and 6.28 to 10.98
       MHz in high gain (N = 9, run N).
     - serious
     - Fixed. The reset capacitor is 6 um square, sized at ss, 1.14 V, -40 C with bcs passives, where the
       RC pulse is shortest, and the window resistors carry the reset's added RC so that each window still
       ends about 1 ns after the reset. The pulse is 529 to 794 ps and the slope over the DC current 0.981
       to 1.070 in step 0 and 1.019 to 1.063 in step 3 over the corners, the extremes and the crossings (run
       S; the regenerated doc/crossings.rst on commit 5d79762 gives the same crossings' figures). The
       bandwidth and peaking rows and the temperature rows take the small-signal gain from the
       fine sweep (``pump_slope_low_ratio`` and ``pump_slope_high_ratio`` of the ``blocks`` bench), with the
       DC-current figures beside them (Design failures, "Pump gain near lock with a 150 to 250 ps lock
       pulse").
     - Rows bandwidth_low_n6 to bandwidth_high_n9, peaking_low_n6, peaking_low_n9,
       lock_hold_bandwidth_low and lock_hold_bandwidth_high at every corner; model test ``test_pump`` (a
       table 1.5 times as steep as the DC current gives the loop of 1.5 times the current).
   * - V2
     - The ISF readout took each kick's step from edges six cycles after it, which added the ring's drift
       after a kick at ff (ISF mean 0.81 against 0.18).
     - moderate
     - Fixed. Each step is read between straight lines fitted to the phase before and after the kick, with
       the doubled-kick check on the same readout (Design failures, "Kick steps read with the drift").
     - The ``blocks`` bench's ``isf_rms``, ``isf_mean`` and ``isf_linearity`` at every corner; tests in
       tests/test_isf.py with a known step and a drift after it.
   * - V3
     - Over 20 mismatch seeds that the project never used, the schematic ring's worst spacing error was 2.46
       degrees, so the layout's systematic share must stay under about 0.5 degrees.
     - moderate
     - Open until the ring core is drawn (signoff/pending, ``layout``, ``quad-bench``).
     - The ``quad`` bench on the extracted core over the row's 20 samples.
   * - V4
     - The filter bypass was released from the ring's own enable, before the bias current had charged the
       10 pF filters, so a ring enabled with its bias from zero ran 40 to 60% slow for microseconds, and
       the whole transistor loop at tt never locked in 1.6 us.
     - serious
     - Fixed. The release comes from a timer charged by a copy of the fixed PMOS reference's current, so it
       follows the bias current, and each filter line has a transmission gate with half-width dummies
       against its channel charge. The ring comes within 0.5% of the frequency that it holds at the end of
       a 0.8 us start run 154 to 305 ns after the joint enable over the corners, extremes and crossings,
       at least 173 ns before the band search's first count at N = 6 (run T), and the model's cold start
       takes that figure. The frequency from the ring's operating point differs from it by -2.05 to
       +3.19% (signoff/pending, ``ring-lines-running``). The whole transistor loop at tt locks and holds,
       with a phase offset of about 172 ps at 1.6 us that its waves trace to the ring still speeding up by
       about 0.3% per us as its lines settle (signoff/pending, ``full-loop-phase-error``).
     - The ``vco_start`` bench in the ``blocks`` and ``loop`` benches at every corner and in ``make
       crossings``; ``make loop-full`` at tt (run U).
   * - V5
     - A ring powered up with ``en`` high can rest with both halves of each stage equal, which the weak
       latches cannot break.
     - serious
     - Fixed. A detector of stages with both halves low runs a small kicker ring, whose edges park the ring
       through a capacitor, so that no operating point holds the loop (runs AD and AE).
     - Rows ``ring_leaves_rest_state`` and ``ring_leaves_rest_state_mismatch``.
   * - W1
     - The quadrature bench, the analog configuration, the flow and a fine charge-per-cycle sweep in all nine
       bench runs would take CI to 46 to 60 minutes on a quiet machine.
     - serious
     - In part. The fine sweep runs in the ``blocks`` bench alone, the ring bench no longer times a start
       with the bias already running, and the block benches run on three workers. The loop bench runs the
       ring only at VP in every band and in the two bands that its runs reach, the loop and temperature
       benches run the divider for its delays alone, and the ring's noise runs start when the ring bench
       ends. Run Z took 49.2 minutes (run V 51.1). The CPU of each bench is in the README (signoff/pending,
       ``cpu-budget``).
     - The README's CPU table from a clean-clone run.
   * - W2
     - A straight row of four stages loads p135 and n135 with about 24 fF more wire than the other ring
       nets, about 3 degrees of systematic spacing error.
     - serious
     - Open until the ring core is drawn (signoff/pending, ``layout``).
     - The layout script's printed ring-net spread and the ``quad`` bench without mismatch.
   * - W3
     - Once the core is drawn and re-centred, the schematic core no longer describes any ring, but ``make
       crossings`` and ``make mismatch`` build their decks from cells/.
     - moderate
     - Open until the ring core is drawn (signoff/pending, ``layout``).
     - ``make crossings`` and ``make mismatch`` on the extracted core.
   * - W4
     - The lock pulse follows the passives while the pump's need follows its devices, and the shortest
       pulse is at ss, 1.14 V, -40 C with bcs passives.
     - moderate
     - Fixed with V1. The RC is sized at that crossing (579 ps, slope 1.070 and 1.063), and the pulse is
       794 ps at most, at ss with wcs passives. The windows start from the reset's RC, so their thresholds
       are 0.70 to 1.55 ns. At 125 C with typical or fast transistors the longer on-time turns the pump's
       own net current into 33 to 80 ps of static offset at the balance point (run S), under the 100 ps
       static phase error row.
     - ``pfd_cp_slope`` and ``pfd`` at the crossings (run S), which ``make crossings`` judges
       (doc/crossings.rst, commit 5d79762: pulse 539.5 to 791.7 ps, every slope met).

