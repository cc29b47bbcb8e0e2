Design review
=============

The Hualock architecture was reviewed twice before design work, by reviewers who had only the specification
and the architecture. The first review gave findings R1 to R12, and the architecture was fixed for each. The
second gave cases S1 to S5, which are taken up here against the blocks as built. Each row names the test or run that covers it, or the
later part that brings one. "Not built yet" rows are also on the open-items list (signoff/pending).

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
       test on a second-order loop and on the example set of Hualock architecture, Loop budget (tests/test_measure.py). The model's rows
       after trim come with the loop model.
   * - R2
     - Calibration windows timed in the fb domain accept bands up to 12.5% fast and spread the trim code.
     - serious
     - Windows timed in the reference domain, Johnson prescaler and 10-bit counter, count rule 16 N - 2.
     - Not built yet: the calibration logic and its logic-bench sweep come with the sequencer. The `loop`
       bench already picks its band by the 16 N - 2 rule from the transistor ring at VP.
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
       charge delivered before hold (``q_stop_fc``, 216 fC at tt, 5.7 mV on C1). The model's relock rows come
       with the loop model.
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
     - Not built yet: comes with the calibration logic.
   * - R10
     - A calibration that cannot succeed was reported done.
     - serious
     - Band 0 counted when every step fails, cal_fail, 2 us lock time-out.
     - Not built yet: comes with the calibration logic.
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
     - Not built yet. The trim must load one fixed code and gain step 0 before every trim.
     - A logic-bench case that restarts twice and expects the same code comes with the trim.
   * - S2
     - The band chosen at start-up leaves about 5% of tuning for later drift, and nothing recalibrates.
     - serious
     - Still open. Ring drift over temperature and supply must stay below the tuning left on each side.
     - A case that calibrates at one temperature extreme and holds lock at the other comes with the model.
   * - S3
     - Lock stayed high through a reference dropout, so a relock time could read zero.
     - serious
     - Fixed in the logic: lock clears when the reference-loss detector asserts hold.
     - Logic bench case d (lock cleared, relock only after the full lock conditions). The relock measurement
       must start at the first returned reference edge and fail if lock never fell; it comes with the model.
   * - S4
     - With ``test`` at code 16 the control node needs up to 1.05 V at fast, hot, low supply and low R.
     - serious
     - Still open. Trim at a lower fixed code with K rescaled.
     - `cp` and `lpf` benches: the test step reaches 0.89 V at ss. The trim and its headroom check come with the
       calibration logic.
   * - S5
     - Timing sign-off gave ``fb`` no overspeed period, though it runs above 62.5 MHz in calibration.
     - serious
     - Not built yet. The flow constrains ``fb`` at each timing corner to the fastest measured oscillator
       frequency over 6.
     - Comes with the flow.
