Design failures
===============

Each entry gives what failed, why, and what changed. Figures come from the runs named in each entry.

Bias
----

Start-up never switched off
   The start-up pull-down at L = 0.13 um could not pull its node low, so the start-up kept injecting current
   and the bias gave 11.0 uA at tt and 14.6 uA at ff instead of 10 uA (`bias` bench). The device went to
   L = 0.5 um with a weaker pull-up.

Slow start
   With W = 8 um, L = 2 um mirrors the gates carried about 0.7 pF and start-up took 86 ns at tt and 127 ns at
   ss. L = 1 um brought it to 27 to 45 ns over the corners (`bias` bench).

Pump current over temperature
   From the beta multiplier alone the pump's current rose 79% from -40 to 125 C, so a loop trimmed at one
   extreme left its bandwidth window at the other. The pump now takes 0.3 of the beta multiplier's rising
   current and 0.7 of the falling current of the ring's bias: 13.87 and 14.11 uA up current at 0.6 V and -40
   and 125 C at tt (temperature bench, ``signoff sim`` of commit 05d3046, whose bias feeds the pump as now).

Charge pump
-----------

Up and down currents 24% apart
   The lv NMOS current rises about 20% as its drain goes from 0.3 to 0.9 V, even at L = 4 um, so plain
   mirrors missed the 5% match. A quarter-size replica held at the output, with NMOS-pair and PMOS-pair
   correction amplifiers on the down gate, brought the mismatch to 0.85 to 1.4% (`cp` bench, three corners).

Gain steps compressed to 1, 1.8, 2.5 and 3.2
   The step legs' drains moved with the step reference, and the PMOS code switches dropped 0.35 V. PMOS step
   legs from a fixed reference and cascoded NMOS code legs gave 1, 1.97, 2.92 and 3.85 at tt.

Down current sag after long pulses
   With the replica capacitor returned to vss, the down gate fell from 0.312 to 0.255 V for about 30 ns after
   5 ns up pulses. Returning that capacitor to the output removed the sag.

Net current in lock after the wire loads
   With 15 um of estimated wire (3 fF) on each of the four gating outputs, the net current of overlapping
   250 ps up and down pulses at 0.6 V and code 16 (`ilock_na`) rose from 17.1 to 67.1 nA at ss, as much
   charge a cycle as 88 ps of the 12.2 uA up current. The down switches carry half the gate load of the up
   switches, and the two paths have equal edges only at that 2:1 ratio, so equal wires slowed the down edges
   more. The down gating cells now sit beside their switches on 7.5 um lines, which gives 6.3, 22.7 and
   12.9 nA at tt, ss and ff against 11.9, 17.1 and 19.8 nA before the wire loads. At ss the figure still
   moves by about 28 nA for each femtofarad on a down gating line, so the drawn pump must keep the ratio
   (`cp` bench outside signoff at each corner: commit 2971299, then commit 5d3432c with equal lines and as
   committed).

PFD
---

Reset pulse too long
   NAND(up, dn) straight into RESET_B gave a 330 ps pulse at tt, because the kit's dfrbp_1 takes about
   240 ps from reset to Q_N. The delayed reset now cuts the outputs off directly.

Pulse width spread over the corners
   Plain gate or RC reset delays spread 1.8 to 2.0 times from ss to ff (506 and 276 ps), which cannot fit
   150 to 250 ps. The set edge now passes through a copy of the reset path with a smaller RC, so only the
   difference of the two RCs is left (153 to 248 ps).

Flags at zero offset
   With a 0.7 ns window delay, early and late fired at zero offset, because the set-path latency plus the
   pulse reached the sampling edge. The window delay is now five dlygate4sd3 and one dlygate4sd2.

Pulse over 250 ps at the slow, cold crossing
   At ss, 1.14 V and -40 C with rppd and cap_cmim at wcs the reset pulse was 260.6 ps, and over the three
   corners and the eight crossings it spread from 153.0 to 260.6 ps (``pfd`` bench on standalone corners). The
   passive corners alone move the RC difference by a factor of 1.49, which leaves a factor of 1.12 of the
   150 to 250 ps window for process, supply and temperature. Most of the rest came from the inverter that
   detects each slow RC ramp. From the ramp's half-supply point to its own output it took 160 ps in the reset
   path and 100 ps in the replica at that crossing, against 90 and 63 ps at tt, because a narrow detector at
   low supply and cold needs more overdrive before it swings, and the slower reset ramp takes longer to give
   it. Both detectors are now 2 um NMOS and 8 um PMOS in two fingers, the replica nodes carry only the
   detector's gate (the reset capacitor lost the replica's 6 fF), and a kit buffer on each window clock makes
   up for part of the 70 ps that the set path gained. A second RC stage with a falling ramp, a PMOS gate
   capacitor in place of cap_cmim, and detectors at L = 0.5 um each widened the spread instead.

   The pulse is now 194.7, 244.6 and 155.7 ps at tt, ss and ff, and 152.3 to 245.8 ps at the crossings (``pfd``
   bench on standalone corners), so only 2 to 4 ps are left at each end, at ss and -40 C with the passives at bcs
   and at wcs. The other figures moved by small amounts. The window threshold moved by one 53 ps step of the
   bench's search at tt and ff (0.964 and 0.645 ns against 1.017 and 0.698 ns), its late side by one step at ss
   (1.548 ns), and one step lower at the four fast crossings, closer to 1 ns at three of them. The skew rose at
   tt (2.0 to 2.8 ps) and at three slow crossings (at most 4.2 to 5.2 ps) and fell at the other cases, and its
   worst case over all eleven went from 5.9 to 5.7 ps. The miss delay did not change. The crossings page (``make
   crossings``) comes from the run before the last 1% on the reset capacitor, in which ss, 1.14 V, -40 C and bcs
   still gave 149.2 ps.

Window ramp on the short feedback pulse
   The divider's fb is high for one oscillator period, 1.78 ns at 562.5 MHz (``div`` cell at ss outside
   CI), while an RC window takes about 2 ns from its edge, so a ramp driven by fb itself would never reach
   its detector and late would never be sampled. Each ramp is now driven by a latch that the input edge sets
   and the detector resets. The first ramp, on the bench's 8 ns pulses, also gave a late threshold under the
   early one at ss (0.80 against 0.96 ns), because the ramp had not emptied in the bench's shortened third
   cycle; the ramp is now emptied at once when the latch resets.

Reset pulse with the wire loads
   With the first wire estimates the pulse fell to 45.5 ps at ss, 1.14 V, -40 C with bcs passives (152.3 ps
   before them): there the set edge, through the stacked gate, the pass gate and the driver's PMOS, slows
   far more than the reset edge. Placing the early and late registers and the replica's pass gate beside
   the gates, and taking the bench's own 5 fF off each output now that the cell carries that wire, gave
   148.1 ps there but 262.3 ps at ss. A reset capacitor of 3.42 um instead of 3.55 um brought every corner
   and temperature extreme inside 150 to 250 ps (152.2 to 241.4 ps) but left 107.2 ps at that crossing.

   Two things were wrong with that figure. The bench timed the pulses in its 70 ns run, whose 100 ps step
   moved the edges by up to 20 ps: the same deck gave 107.2 ps with that step and 126.7 ps with a 2 ps
   step, whose complement misalignment was 13.0 ps against 21.5 ps; the 22.2 ps skew was real.
   The bench now times the pulses in a run of its own to 24 ns with a 10 ps step (0.7 ps from the 5 ps
   result). The rest was real: at ss, 1.14 V, -40 C the gate's pulse of about 160 ps is too short for the
   pass gate and the driver's PMOS, so the output turns back before it has fully risen and the pulse at the
   pump switches shrinks much faster than the gate's. A re-centred cap_cmim alone cannot fit both ends,
   since rppd and cap_cmim together spread the RC by 1.49 times from bcs to wcs. The reset node now carries
   2 um square of cap_cmim and a 1.5 um by 0.75 um PMOS gate to vdd, in inversion over the ramp, so that
   part of the capacitance follows rppd alone. Over the corners, the extremes and the eight crossings the
   pulse is 154.7 to 247.4 ps (``pfd`` bench on standalone corners, a fresh run folder for each run). A
   larger share of the PMOS gate (1.6 um square of cap_cmim and 1.8 um of gate) lifted the low end to
   167.2 ps but took ff, 1.14 V, 125 C with wcs to 251.0 ps, and a smaller total with that share dropped the
   low end to 132.9 ps, because the pulse at the pump switches falls off steeply there. A 3 um driver PMOS
   with a 1 um pass gate NMOS gave 196.8 ps at that crossing, but 274.6 ps at ss and a complement
   misalignment of 13 to 27 ps. The margin is 4.7 ps at the low end and 2.6 ps at the high end. Open.

Late flag on the divider's pulse
   With fb pulses cut to 1.8 ns at ss, as the divider gives, the late threshold came out at the top of the
   bench's search (1.97 ns), so late never fired. Once fb has fallen before the ramp reaches its detector,
   the latch resets as soon as the detector fires and the ramp empties at once, so the window clock is low
   for only a gate delay or two. The single-phase register needs that low phase to charge the 16 fF line
   through two stacked minimum PMOS, and it did not. The latch now holds on the detector's output through
   two inverters, which are also the register's clock, and the registers are static master-slave ones that
   drive the line from an inverter. The bench drives fb with 1.6 ns pulses in every cycle; both thresholds
   come out equal at every case, and 1.1 ns wide fb and reference pulses give the same thresholds at ss,
   -40 C and at ff, 125 C.

Flags on floating nodes
   The single-phase early and late registers left their outputs floating while the window clock was high,
   which is most of the cycle and all of a reference dropout, and miss floated while fb was low. The static
   registers hold whatever the clock does: at ff, 1.26 V, 125 C, with both inputs stopped low and with both
   stopped high, early was high at every sample from 24 to 89 ns and late from 37 to 89 ns (a deck derived
   from the ``pfd`` bench, outside CI). miss is cleared through a NAND on arm in its slave.

Skew between the reference and feedback paths
   With the lean cell the fb path came out 3 to 10 ps faster than the reference path. Both input buffers
   reach half supply within 0.2 ps of each other; the difference starts in the flip-flops, whose Q rises
   4.6 ps later at tt when Q_N is unloaded, and only the down flip-flop's Q_N fed the miss register. Mirroring
   the both-set detector's stacks did not change it (-6.3 against -6.1 ps at tt). up_qn now carries a copy
   of the miss register's input and its wire, and tfb_minus_ref_ps is -3.8 to -0.3 ps over every case.

Pump gain near lock with a 150 to 250 ps lock pulse
   Near lock the pump's charge per cycle grew 1.3 to 2.4 times as fast with the phase offset as its DC
   current (``pfd_cp_gain`` bench), so the trimmed loop on transistors ran faster than the bandwidth rows,
   which take the DC current. The pulse was shorter than the pump's own switching: at ss its steering gates
   take 100 to 170 ps per edge and its up source node settles in about 0.7 ns, so each picosecond added to
   a short pulse carries more than the DC current. On the present pump only the lock pulse sets that slope,
   so the reset capacitor (xresc) went from 2 um to 6 um square. An RC follows the passives while the pump's
   need follows its devices, so the capacitor is sized at ss, 1.14 V, -40 C with bcs passives, where the
   pulse is shortest (579 ps). It is 646, 794 and 529 ps at tt, ss and ff, and the slope over the DC current
   is 1.035 and 1.043 at tt, 1.049 and 1.051 at ss, 1.031 and 1.036 at ff and 1.070 and 1.063 at that
   crossing in step 0 and step 3. With 5.5 um the crossing gave 514 ps and 1.071 in step 0. Over the
   corners, the temperature extremes and the eight crossings the pulse is 529 to 794 ps and the slope 0.981
   to 1.070 in step 0 and 1.019 to 1.063 in step 3.

   The longer on-time turns the pump's net current in lock into more static offset. In step 0 the charge
   per cycle balances at 8 to 19 ps of feedback lead at tt, ss, ff and every cold case, but at 33 to 80 ps
   at 125 C with typical or fast transistors, where the pump's own net current is largest (80 ps and 65 nA
   at zero offset at ff, 1.26 V, 125 C with wcs passives, where the pulse is 781 ps). A reset delay that
   follows the pump's devices would shorten the pulse at the slow-passive ends and take part of that back.

   The early and late windows are RC ramps started by each input edge, so the longer pulse left less of
   each window after the reset. With only the capacitor enlarged (to 5.5 um), the threshold fell to 0.70
   ns at tt and 0.38 ns at that crossing. The window resistors (xrefwinr, xfbwinr) went from 40.5 to 52
   um, which adds about the reset's extra RC to each ramp from the same rppd and cap_cmim. Each window
   then still ends about 1 ns after the reset and follows it over the passive corners, with no added
   transistor: 1.07, 1.28 and 0.86 ns at tt, ss and ff and 0.70 to 1.55 ns over every case (0.70 to 1.50
   ns before the change). The miss, clear and release delays did not move. Started from an all-zero state with the
   supply ramped in 2 ns (a deck outside CI), the cell gives full pulses and low flags from the first
   cycle at tt, at ss, 1.14 V, -40 C with bcs passives and at ff, 1.26 V, 125 C with wcs passives.

   The slope must be read from a fine sweep. A 45 ps sweep read through the two points that straddle zero
   gave 2.67 at ss where a straight line fitted to a fine sweep gave 2.15. The ``blocks`` bench now runs
   ``pfd_cp_slope`` (20 ps a cycle over about -100 to +100 ps, 5 ps step, 8 ns cycles) and prints the
   least-squares slope over the points within 100 ps of the balance point, while the ``loop`` and
   ``temperature`` benches keep the coarse sweep. With six cycles of 8 ns after the step change, the
   first step 3 cycle was 0.3 fC off at ss, so eight cycles now pass before step 3 is measured.

   Figures are from the ``pfd`` and ``pfd_cp_slope`` benches on standalone corners built as
   ``scripts/crossings`` builds them, on the cell of commit 6eea6c6 and the benches of commit 5620f3a, with
   the ``cp`` bench's currents at code 16 and 0.5 V.

Divider
-------

Wrong ratios at ss and 1.6 GHz
   N = 6, 7 and 15 came out wrong when each 2/3 cell sampled the next cell's registered modulus one input
   period after clocking it: 277 ps of clock ripple and 190 ps clock-to-output left no setup time in 625 ps.
   Each cell now samples the modulus when it leaves its second state, two input periods later.

Slow fb edge on the feedback line
   The fb line runs 300 um to the PFD and the logic (60 fF). From the kit's buf_2 its edge took 253 ps from
   20 to 80% at ss, against 69 ps with the bench's own 10 fF alone, so the PFD's fb input buffer would lag
   its reference buffer, whose input edge is about 60 ps. The output buffer is now a buf_8, which gives
   74 ps at ss (the `div` bench's 562.5 MHz run at ss with a 20 to 80% rise measurement added, outside
   signoff: commit 2971299, then commit 5d3432c with the buf_2 and as committed).

Ratio 4 past the end of the bench at the hot ff crossings
   From the bench's zero start, the first fb pulse at N = 4 comes about 7 input periods in at ff, 1.14
   and 1.26 V, 125 C, so the fourth rising edge falls after the run ends at 0.2 ns plus 4.6 N periods and
   the bench prints an error at 1.6 GHz and at 200 MHz. The edges that it does find are exactly 4 periods
   apart. Before the wire loads a start-up glitch of the buf_2 on fb crossed half the supply and counted as
   the first edge, so the bench measured the first three real pulses and ended in time. At tt, ss and ff the
   fourth edge still comes 0.7 to 0.9 ns before the end (`div` bench outside signoff at the eight crossing
   cases, cells of commit 5d3432c). The bench now takes the first three rising edges after 1.5 output
   periods, so no start-up glitch is ever counted and the run keeps its length. Every ratio then divides
   right at 1.6 GHz and 200 MHz at tt, ss and the four ff, 125 C crossings (`div` bench outside signoff).

Ring
----

Shared starving rails
   Both halves of a stage and the latch first shared one starved rail pair and the ring ran at 150 to
   350 MHz, because the latch took its current from the same source as the inverter it fought. Each half
   stage now has its own starving pair, and the latch has its own at a third of the stage current.

V-to-I in triode at ss
   The vtune V-to-I drained into the starving PMOS diode, which sits at 0.34 to 0.40 V at ss, so above
   0.7 V it went into triode and ss tuning shrank to 18%. It now drains into its own wide PMOS diode, whose
   copy adds into the NMOS input diode.

Mirror error at narrow width
   A single-finger 0.5 um input diode mirrored into single-finger 9 um starving devices gave far less than
   the nominal ratio, and the ring ran at about half speed, because of the narrow-width threshold shift.
   Every starving device is now drawn in 0.5 um fingers like the diode.

Weak tuning at ss
   At ss the switching devices, not the starving current, partly set the stage delay, and band 7 tuned only
   14 to 24%. Switching inverters 1.5 times wider and band steps of 13% or less keep the overlap at ss, at
   the cost of 55 to 58% tuning at tt.

Range lost at the crossing corners
   The ring's frequency followed its starving current almost one to one, and the beta multiplier gave
   12.6 uA at ss and -40 C and 32.0 uA at ff, 125 C and 1.14 V, so band 7 topped out at 551.4 MHz in the first
   and band 0 bottomed out at 505.1 MHz in the second (vco bench outside CI). The bias now gives the ring a
   current that falls slightly with temperature (next entry), and the crossings page (``make crossings``)
   gives the range at every crossing.

Frequency drift over temperature
   At a fixed band and control voltage the ring ran 60 to 85% faster at 125 C than at -40 C. The beta
   multiplier's current rose 79% over that range, the V-to-I's current at 0.6 V rose 23% as its threshold
   fell, and the ring itself, fed from a fixed 30 uA, still ran 6 to 13% faster when hot (ff at 1.26 V to ss
   at 1.14 V). The ring's fixed current now comes from the Vgs of a near-weak-inversion device forced across
   rppd (xmvgs, xmfollow and xrctat in the bias), which falls 28% from -40 to 125 C and hardly moves with
   process, because Vgs and rppd rise together at ss. The V-to-I has 5 kohm of its 23 kohm degeneration in
   rsil, whose +3100 ppm/K takes the drift at 0.9 V down to that at 0.3 V. Ring points of the ring bench at
   -40 and 125 C on commit 3de0081 (outside CI) now drift from -6.6% (band 7, ff, 1.26 V) to +6.7% (band 0 at
   VP, ss, 1.14 V), and by 1.8% or less at tt. That is over the plan's 5%. The sign follows the supply at both
   processes, +4 to +7% at 1.14 V and -7 to -3% at 1.26 V, because the four-device stack of each half stage
   has less headroom when cold. A regulated ring supply would remove that term and is the next step.

Floating band-bank plates
   A switched-out band capacitor left its bottom plate on the off switch alone, so the plate's voltage was set
   by junction leakage. From the operating point of a deck without the ring, the ring at ss crept from 555 to
   580 MHz over 150 ns with vtune nearly still, and the ten-cycle run's correction read 2.81. A weak PMOS
   (xmhold) now holds each switched-out plate near vdd, which also keeps the switch's junction reverse-biased.
   After a change from band 0 to band 7 and back at 0.6 V the frequency stays within 0.5% after 8 to 10 ns
   (``band_settle_ns``).

Band plates tied together through the mid-supply node
   The first mid-supply hold gave each switched-out plate a transmission gate of 0.3 to 1.2 um NMOS and
   twice as wide PMOS at L = 0.26 um to a plain divider of two 50 kohm rppd resistors. After a change from
   band 0 to band 7 the 24 plates, which start at vss, pulled the divider's node down to 0.03 V. The gates
   were then fully on, the antiphase plates met through that node as at a virtual ground, and their
   capacitors were switched back in: bands 4 and 7 ran 8 to 23% slow, and the ring had not settled 90 ns
   after the change. Gates of 0.15 by 1 um NMOS and 0.15 by 0.26 um PMOS on the same divider left the node
   up to 0.5 V low and the ring 1.4% slow, still 0.5% slow 38 ns after the change. The gates are now about
   as weak as that, and plate_mid comes from a class-AB follower pair biased by two diodes in the divider,
   so the ring is within 0.5% of its final period 2.2 to 6.4 ns after the change (tt, development decks
   outside CI, then ``band_settle_ns`` at every corner and extreme).

Band frequencies after the plate move
   With the plates at mid-supply each band runs up to about 1% off its frequency with the old hold: -1.08% for
   band 7 at 0.3 V at ss, 1.14 V, -40 C and +0.98% for band 7 at 0.9 V at ff, 1.26 V, 125 C (ring bench
   outside CI on commit 6bc49e9). The old hold loaded each plate through a fully-on channel scaled with its
   capacitor and clamped it with a forward-biased drain junction at every peak. Gates that work near their
   threshold at mid-supply load it differently at each corner, which is the likely cause. Gates scaled with
   their capacitors (NMOS 0.15 by 1.6, 0.15 by 0.8 and 0.3 by 0.8 um) gave -0.95 and +1.05% at the same two
   extremes and cut the plate's margin under vdd at ss, -40 C from 65 to 38 mV, so the three gates stay equal.
   Every bench measures the ring again, so the model and the rows take the moved frequencies.

Kick drift with the plate holds
   In run N the ring's frequency still moved by 524 fs a cycle after an ISF kick at ff (92 fs in run J, 45 and
   60 fs at ss and tt), and the ISF's mean rose from 0.41 to 0.81 there. A kick also shifts each switched-out
   plate through its capacitor, and the weak gates that hold the plates bring it back over tens of
   nanoseconds, so the kicked ring keeps drifting against the quiet one while the phase is read. The ring
   devices' share of the jitter estimate at ff rose from 3.63 to 4.77 ps and the whole estimate from 6.55 to
   7.26 ps, under the 14 ps row. The same path carries the ring nodes' noise into the plates, so the part of
   the share that it adds is not only a measurement error. Open: reading each kick's phase before the plates
   move, or holding the plates through a lower impedance where the ring's load allows it.

Kick steps read with the drift
   The ISF readout took each kick's phase step from the mean offset of three edges before the kick and three
   edges from six cycles after it. Every kick also moves the kicked ring's frequency, by an amount that
   depends on the kick's phase, and the moves add up over the run (the largest drift of the kicked ring
   against the quiet one after a kick, ``isf_drift_fs_per_cycle``, was 54, 45 and 531 fs a cycle at tt, ss and
   ff). Some nine cycles of that drift were read as part of each step. Each step is now read between straight
   lines fitted to the offsets on either side of the kick, from two cycles off the kick to the neighbouring
   kick, and both lines are taken at the kick's centre, so the drift goes into their slopes. The kick deck is
   unchanged. On the same waves (``scripts/isf.py --search`` on standalone corners at band 6, 7 and 5 and
   0.500, 0.456 and 0.542 V on the cells of commit 87bc334, read with the readouts of commits 87bc334 and
   a053846):

   ======================================= ============== ============== ==============
   ISF figure, old and new readout         tt             ss             ff
   ======================================= ============== ============== ==============
   rms                                     0.81, 0.82     0.91, 0.87     1.26, 0.75
   mean                                    0.02, 0.17     0.27, 0.18     0.81, 0.18
   Doubled-kick linearity                  0.993, 0.995   0.994, 0.995   1.038, 1.002
   Ring at 1 MHz (dBc/Hz)                  -101.6, -101.3 -100.2, -100.6 -98.5, -102.2
   ======================================= ============== ============== ==============

   The old readout gives the ISF figures of run N within 0.04 at every corner. In the model's jitter scenario
   on the tt parameter file of the loop budget check (run D), the ring devices' share at tt moves from 3.33
   to 3.44 ps. At ff the plates' recovery still bends the phase inside a fit, so fits that start one to four
   cycles after the kick give an rms of 0.74 to 0.77 and a mean of 0.16 to 0.20.

Band 0 above the N = 6 target at VP
   The first flat-bias ring met the 375 MHz row at 0.3 V at every corner, but at ff and -40 C band 0 ran
   411 MHz at VP, above the 367.2 MHz that the band search needs for N = 6, so calibration would fail there.
   The ring now runs 13% slower, with 18% less fixed and tuning current: 356 MHz at VP at ff, 1.26 V and
   -40 C. Band 7 at 0.9 V still reaches 664 MHz at ss, 1.14 V and -40 C, but that is under the 703 MHz that the
   plan keeps for extraction. Both ends cannot hold with a binary bank whose steps stay under 15%.

Tuning spread over process
   Each band of the ring before its noise repair tuned 39 to 43% at ss, 49 to 53% at tt and 61 to 64% at ff
   (blocks bench on commit 3de0081) against the plan's 35 to 45%, and the largest band step was 15.4% at ss
   against 15%. The V-to-I's current at 0.9 V is 1.6 times larger at ff than at ss (its threshold and rppd),
   while the fixed current hardly moves with process. The quiet ring tunes 31 to 35% at ss, 36 to 40% at tt
   and 43 to 45% at ff, with steps of 14.5% or less (run G in the README). A fixed current that tracked the
   V-to-I would need a Vth-free V-to-I, which an input range of 0.3 to 0.9 V on 1.14 V does not allow without
   a rail-to-rail amplifier.

Ring bench window
   Band 0 at ss and -40 C runs below 280 MHz, so the 14 ns tuning runs saw only two rising edges after their
   4 ns start, and the bench printed an error. It now measures over one whole period or more.

Bias chain noise, first ring
   The first ring's starving current came from one 1 um by 0.26 um input diode at 24 uA, which summed the
   bias block's fixed current and a 0.73 copy of the V-to-I's current and was mirrored 42 times into every
   starving NMOS. Its noise, the tuning diode's, the nbias pass switch's and the bias block's reached every
   stage at once. `.noise` of the ring with its bias and its nodes held, with vtune as the input, gave
   354 nV/rtHz at 1 MHz and 210 nV/rtHz white, and 34.8 ps in a 2.6 MHz low-gain loop at 370 MHz/V
   (deck outside CI on commit d87e7bc, tt). This is the first recorded attempt on the jitter row.

Tuning on one side only
   The second attempt split the starving current into a filtered fixed share on both sides and a tuned share
   on the PMOS side alone, from a V-to-I at 8 and then 16 times the first one's current. The bias chain fell
   to about 19 nV/rtHz white, but the oscillator gain fell 16 to 18% from -40 to 125 C at every process
   and the drift at 0.3 V reached +10% at ss, because the V-to-I's weak-inversion rise with temperature at
   low vtune then landed on one side of every stage. Both sides tune again, the NMOS side through a copy of
   the tuning current, and the degeneration is rppd alone, which leaves the gain within 3% at tt, 1% at ss
   and 7% at ff over temperature (ring points outside CI).

Filter capacitors with long fingers
   With 5 um fingers, the channel resistance of the MOS filter capacitors put a noise floor on the filtered
   lines above their pole, and the PMOS one gave 8% of the held ring's noise from 1 to 30 MHz. Fingers of
   1 um removed it.

Slow ring start behind the filters
   The fixed lines' capacitors charged through 2 um bypass switches and from a 45 uA reference, so the ring
   took 182 ns at tt and more than the bench's 250 ns window at ss to settle after its enable. A 90 uA
   reference and bypass switches of 10 and 20 um charge them in about 80 ns at ss. The bypass opens about
   0.28 us after enable. Gate leakage of the filter capacitors and starving gates then drops 4 to 10 mV across
   each 1.6 Mohm resistor, which the lines follow with the filter's 8 us time constant, a ring drift of a few
   tenths of a percent over the first microseconds of calibration.

Filter bypass timed from the ring's own enable
   The bypass of the two filter resistors was released by an RC from the ring's ``en``, about 0.28 us after
   it. On the chip the ring and its bias are enabled together, and the bias block's current reaches the ring
   only 100 to 150 ns later, so the 10 pF filters were still short when the bypass opened and the rest
   settled through 400 kohm with a 4 us time constant. With the ring, its bias, buffers and lane loads
   enabled together from zero at band 4 and 0.4 V (``vco_start`` bench at tt outside signoff, cell of
   commit 87bc334), the bypass opened after 132 ns with nbias at 0.533 V against 0.565 V and pbias at
   0.782 V against 0.691 V, and the ring still ran at 170 MHz against 427 MHz at 0.8 us. The ring bench
   had timed the start with the bias already running, so no bench showed it.

   The release now comes from a timer whose 0.35 pF MIM capacitor is charged by a copy of the fixed PMOS
   reference's current and emptied while ``en`` is low, so it cannot start before the bias current flows
   and it crosses about 0.15 us later. Opening the switches then moved the ring by -0.68% at tt and -1.0%
   at ff, because each switch's channel charge landed on its filter capacitor (about 0.5 mV on each line).
   A half-width dummy on the capacitor side of each switch, driven in antiphase, takes that charge back,
   and the step is now under 0.1% (``vco_start`` bench outside signoff at tt, ss and ff, commit 5063df5).
   The ring now comes within 0.5% of its settled frequency 207, 273 and 154 ns after the joint enable at tt,
   ss and ff, and 154 to 305 ns after it over the temperature extremes and the crossings, at least 173 ns
   before the band search's first count at N = 6 (commit d5fc02d, next paragraph).

   At ss, 1.14 V and -40 C with bcs passives the lines still did not settle while bypassed: nbias sits at
   0.68 V and pbias at 0.55 V there, where an NMOS switch with its body on vss and a PMOS switch with its
   well on vdd have almost no gate drive, and the ring ran at 279 MHz at 0.3 us against 443 MHz once the
   lines have settled. Each line now has a transmission gate, each half with its own dummy, and the PMOS
   switch of the pbias line sits in a well on pbias, which is the higher side while the filter charges.
   The ring then came within 0.5% of its
   settled frequency 228 ns after the joint enable at that crossing, against 579 ns with both halves but
   the well on vdd (``vco_start`` bench outside signoff, commit d5fc02d).

   The frequency that the start reaches is not the one that the ring bench measures from the operating
   point. Against the ring started from its operating point with ``en`` high (``f_op_mhz``), the end of the
   start run is 0.36% and 1.56% faster at tt and ff, 3.19% faster at ff, 1.26 V, 125 C with wcs passives,
   and 0.73% and 2.05% slower at ss and at ss, 1.14 V, -40 C with bcs passives (``settled_over_op_pct``,
   same runs). A 3 us run of the start deck at ff (outside CI, commit 9432119) shows no move toward the
   operating point: the ring stays at 481.7 to 482.7 MHz from 0.3 to 2.95 us against 474.1 MHz from the
   operating point, and nbias stays about 1 mV above the NMOS reference node while the operating point
   puts it 0.6 mV below. The filtered lines therefore settle elsewhere while the ring switches than at the
   operating point, where the ring is parked, and the ring bench's 14 ns runs from the operating point
   read the ring with its lines at their static values. Open (signoff/pending, ``ring-lines-running``).

Ring at rest with both halves of each stage equal
   Every half stage inverts, so the single-ended path through both halves of the four stages is a loop of
   eight inversions with two static states, p and n equal in each stage and alternating from stage to
   stage. The weak latches (4.2 and 1.5 um against the stage's 36 and 13.5 um, on a third of the stage
   current) cannot break it, and the parking devices (0.3 um) set a differential pattern only while
   ``en`` is low. At power-up ``bias_en`` is high from reset, so nothing parks the ring. Started in that
   state at its operating point with ``en`` high, band 4 and 0.4 V, the ring of commit fd402a1 gave no edge
   in 100 ns at tt (``stall`` bench, ``signoff sim`` at tt, 0 rising edges of p0 from 50 to 100 ns). A
   whole analog loop started from a 20 ns supply ramp with ``bias_en`` high was seen at rest in that state
   at tt, ss and ff, but the project's decks did not reproduce it on those cells: the ``powerup`` deck in
   band 4 and in bands 6, 7 and 5, with KLU, with tie cells for the enables and with a band change at 60 ns,
   and the whole transistor loop with the logic in d_cosim from the same ramp at tt in band 6 with code 16,
   all started the ring (decks outside signoff on commit fd402a1's cells).

   A stall detector was tried and taken out again. Each stage had two series PMOS devices (0.15 by 0.5 um)
   from vdd into a ``stall`` node, gated by its p and n nodes, and a copy of the fixed NMOS reference (0.3
   by 1 um) drained ``stall``. While ``stall`` was high the ring parked with every p node low and every n
   node high, with the tuned share switched off so that the parking devices need only win over stage 0's
   fixed share, and once the halves parted it started from the parked pattern as at a wake.

   A mirror of 0.15 by 4 um let the crossings of a running ring lift ``stall`` to 0.99 V, and the ring
   parked again and again at 272 MHz against 425 MHz at band 4 and 0.4 V, tt. Parking devices of 1 and
   2.5 um with the tuned share left on could not pull p0 down at ss, band 7 and 0.9 V. With the tuned share
   off, devices of 0.7 and 1.8 um (commit 2fcb1cf) left the rest state at tt, ss, ff, the temperature
   extremes of tt and six crossings, in band 0 at 0.3 V and band 7 at 0.9 V (21 to 84 rising edges in
   100 ns, ``stall`` under 0.11 V on the running ring), and slowed band 7 at 0.9 V by 1.5% at tt. But the
   ring bench at ff, 1.26 V, 125 C then found no operating point at band 7 and 1.1 V, and ngspice's
   transient operating point ran past the ``temperature`` bench's 60 minutes in a clean-clone ``.ci/run``
   of commit ba28d18. At that point 0.5 and 0.45 um also failed and 0.4 um converged, as did the deck with
   the detector's PMOS pairs removed, while ``.nodeset`` on the detector's nodes, an enable-driven mirror
   and larger iteration and stepping limits did not help. With 0.4 and 1 um (commit 01ada8e) the ring stayed
   parked at ss, 1.14 V, -40 C with bcs passives, and the operating point of the ten-cycle run's deck
   failed at ff in a clean-clone ``.ci/run``. The detector's loop through the ring's metastable point made
   the operating points of the project's decks fragile, so the ring went back to the cell of commit fd402a1.

   The detector now reaches the parking logic through a kicker (commit 52b6bf5): a ring of a NAND and two
   inverters at L = 1 um, gated by ``stall``, whose rising edges pass through a capacitor to a node that a
   copy of the fixed reference drains, so that at DC nothing but a static gate sits between the detector and
   the ring. Each kick parks the ring for a few ns with the tuned share off, and the parking devices are
   those of commit 2fcb1cf (0.7 and 1.8 um, each node with an off dummy of the other type). On the way
   (stall deck on standalone corners outside signoff): the kicker's slow edges through 14 fF lifted the
   node by 0.35 V, under the sense inverter's threshold, until an Lmin driver took its edge; at ff, 1.26 V,
   125 C a 0.8 ns kick moved p0 only to 0.84 V, until 30 fF, a drain of 0.15 by 2 um and a low-threshold
   sense inverter held the kick for a few ns; parking devices of 0.3 um did not break the rest state at tt,
   ss and three crossings. With ``stall`` on the NAND's upper NMOS the deck found no operating point at
   ss, 1.14 V, -40 C, nor did it with wider gates or wire loads on the kicker, or with a NOR driven from
   ``stall`` through a long inverter; a stronger drain of the detector converged but left the ring at rest
   there; a kicker held at DC by one self-biased inverter converged at every corner tried, but two of three
   mismatch samples left its second inverter saturated and the kicker still; with every stage self-biased
   and capacitor-coupled it did not start within 100 ns at ss; at L = 0.13 um it ran too fast for the
   coupled kick. With ``stall`` on the NAND's grounded NMOS the deck converged and the ring left both rest
   states at tt, ss and ff, over eight mismatch samples at tt, and at each of the 18 crossings of tt, ss and
   ff with 1.14 and 1.26 V and -40, 27 and 125 C (run AE). The added loads slow the ring by 1.1% at band 4
   and 1.5% at band 7 (0.6 V and 1.1 V, tt, ss and ff).

Logic
-----

Slow relock after a phase error
   The first lock detector counted early and late per window, so lock came up to three windows after the
   error cleared (427 ns in the logic bench). A sliding count of 16 quiet reference edges, with lock still
   dropped by a bad window, gave 315 ns.

Bench clock drift
   The logic bench's clock generator added its grouping tolerance to every fb edge, so fb drifted about
   1.3 ns over 2600 cycles and the phase-detector model fired early. Edges are now scheduled from stored
   edge times.

Timescale through vlnggen
   Passing ``--timescale`` through ``ngspice vlnggen`` was read as a file name. The d_cosim wrapper is a ``.v``
   file with its own timescale and is listed first, so the SystemVerilog files inherit it.

Reference check that lost a running reference
   The calibration counter marks a count spoiled after five cycles of ckosc/4 without a change of the
   reference phase. A window that opened with that phase low saw its first change a whole reference cycle
   late, so above about 810 MHz a running reference was taken as lost. At an ideal code of 8 the coarse count
   runs the ring at 915 MHz, and 6 of 20 start phases repeated the count until the logic bench gave up
   (`logic-bench`, case i). The window timer now holds the phase high through its lead, so every window opens
   on a known level, and the check holds up to 1 GHz.

Second top level in the co-simulation build
   Verilator took ``hualock_logic`` for a second top level when every RTL file was passed to
   ``ngspice vlnggen``, and added its ports to the model. ngspice takes ``--top-module`` for an option of its
   own, so the cosim build now lists the core's files alone.

Stale register set after wake
   With band and trim overrides set in lock and both cleared during power-down, the cold start after wake
   skipped the band search and the trim and raised cal_done at the override band and code. Power-down reset
   the receive side of the register crossing but left its send side with the request toggled and the set
   from before power-down held, so after an odd number of transfers the fb domain took that set first. The
   present set followed a few cycles later and found the sequencer already acquiring. On the RTL of commit
   2971299, the logic bench around the model (``scripts/logic-check``, no corner) handed over after wake at
   the overrides' band 5 and code 13 with no trim after five transfers, and at the calibrated band 6 and
   code 9 after four. The RTL testbench (``scripts/logic-bench``, case m) opened no count window after wake
   after three transfers and six after four. The send side is now cleared while bias_en is low, and both
   benches calibrate again after wake at either parity.

Restart writes that cancelled
   A restart crossed as a toggle of the register set, so two restart writes before the next set was sent
   toggled it back and nothing restarted. After a PHASE write and two restart writes on a 200 MHz bus, the
   logic bench around the model saw preset rise 0 times, and the RTL testbench (case n, 9.7 ns bus clock)
   found no cold start, both on the RTL of commit 2971299. A restart write is now held as a request, which
   changes the toggle once in the next set sent, and both benches see one cold start with one trim.

Logic check that passed missed cases
   ``scripts/logic-check`` took the logic bench's exit status 1, which the bench gives when a case missed,
   for a finished run and exited 0. On a copy of the project with the RTL of commit 2971299 and the bench
   cases above, it printed ``failures = 2`` and exited 0. It now exits 1 when the bench missed a case, could
   not run or printed no ``failures`` figure, after it has run the reset test, and the same copy exits 1.

Planted logic fault that the sign-off could not judge
   With the check above as the sign-off's ``logic`` bench, the planted trim fault (tests/faults) made the
   bench exit 1, and the sign-off's fault check of the clean-clone CI run of commit 1cfcdfa read that as a
   bench with no value, not as the ``logic_bench`` row going from pass to fail, so the fault counted as not
   caught. The sign-off now runs ``scripts/logic-check --figures``, which prints the same figures and exits 0
   when the bench ran and counted its missed cases, and exits 1 when it could not run, printed no figure or
   contradicts its exit status; ``make logic-check`` still exits 1 on a missed case.

Closed loop
-----------

Static phase error of the whole transistor loop with the longer lock pulse
   ``make loop-full`` at tt on commit 9432119 (run U in the README) locked at 0.71 us and held lock for its
   last 55 reference cycles, but the phase error settled at the feedback leading by about 172 ps (-169.7,
   -171.3 and -172.1 ps at 1.35, 1.44 and 1.54 us), over the 100 ps of the static phase error row. The
   settling run, with a behavioural ring and divider, settles within about 20 ps, and the pump and PFD
   bench near lock balances at 12.7 ps at tt, so the offset needs about 190 nA of net current onto vctrl
   that only the whole deck has. The ring's V-to-I gate leaks 2.3 pA at the lock voltage (operating point
   outside CI), and a ring deck with vtune held at 0.486 V in band 6 at tt draws 0.3 to 0.5 nA from it
   averaged over 50 to 150 ns (outside CI), so it is not the ring's load on vtune.

   Cause: the loop is tracking the ring's drift, not balancing a leak. Read from run U's waves (outside
   CI), vtune falls by 5.3 to 6.5 mV per us from 0.9 to 1.6 us, because the ring's filtered reference lines
   are still moving to their running values after the start release (signoff/pending,
   ``ring-lines-running``) and the ring speeds up by about 0.3% per us. Holding that ramp on the filter's
   39.1 pF takes a net 210 nA from the pump, which at code 23 (19.8 uA) is a phase offset of
   C dV/dt T / I = 175 ps over each 100 ns from 1.5 to 1.6 us against 172 ps measured, and 136 to 206 ps
   against 127 to 171 ps from 0.9 to 1.5 us, where the phase lags the ramp's changes through the loop. The
   offset fades with the lines' drift (the filters' 4 us), so it is a transient of the first microseconds
   after a start from zero, which the deck's preset band and code let it lock inside; the chip's cold
   start spends about 6 us in calibration first. The fix is a ring whose lines settle at their running
   values before the band search (``ring-lines-running``); it has not been built
   (signoff/pending, ``full-loop-phase-error``).

Ten-cycle deck without an operating point
   The whole transistor deck found no operating point, or found one only for some start voltages: the kit's
   tie cells went to NaN first, and the TSPC divider and the idle preset ladder float at DC. Shunts and
   convergence aids helped at one start voltage and failed at the next. The ten-cycle and whole-loop decks
   now start from zero (uic), the logic's levels come from sources through kit buffers, and a transmission
   gate in the bench holds vctrl at the start voltage while the bias and ring start.

Ten-cycle deck released before its lines came back
   With the ring's release timed by a cap_cmim timer, the ten-cycle deck started released, since the timer
   took its operating point's voltage. With uic the first step moves the starving lines by tens of
   millivolts through the starving devices' gate charge (nbias 0.505 V and pbias 0.425 V at t = 0 against
   0.560 and 0.686 V at the operating point at tt), and released lines keep that for the filters' 4 us. The
   ring ran at 894 MHz at tt in place of 562.5 MHz, the lock-voltage search drove vtune to its 0.25 V
   clamp, and the run stopped at every corner (a clean-clone CI run of commit 37848e5). The deck now holds
   the ring's enable low for its first 3 ns and starts the timer empty, so the bypass charges the lines back
   within about 100 ns and the timer releases it at 151 ns at tt and 214 ns at ss with a step under 0.1%.
   The searches then land within 0.35%, 0.65% and 1.7% of 562.5 MHz at tt, ss and ff, and the ten-cycle
   runs give correction ratios of 0.041, 0.063 and 0.077 (ten_cycle_run on standalone corners, commit
   bdd40b9). The old release started a uic deck closed, because its RC's MOS gate held no initial charge.

cap_cmim initial voltage lost with uic
   With uic the filter started at 0 V although vctrl had an .ic. The kit's cap_cmim puts its capacitor
   behind an inner node through 55 mOhm, and ngspice takes a capacitor's initial voltage from its own nodes.
   The inner node of every cap_cmim on the filter, and of the pump's replica and dump capacitors, now gets
   the start voltage too. Without the pump's replica node, the matching loop started 0.74 V off and vtune
   rose by 80 mV in 150 ns.

Pump not settled at the zero start
   Started from zero with only the filter and the pump's replica and dump nodes set, the ten-cycle run at tt
   saw vtune rise by about 8 mV over the first cycle after the pump left hold, and the phase error grew from
   +226 ps to -1432 ps (correction ratio 6.3). The pump released from hold after an ordinary operating point
   shows no step (0.4 uV on vtune, 0.01 fC, in a separate deck), so the pump's amplifiers had not settled. The
   run now starts from the operating point of the deck without its ring, buffers and divider, and the ratio
   fell to 1.37 at tt. The row stays open: vtune steps by about 2 mV at every corner when the testbench's
   start gate opens, and at ss the phase error runs away to -3.7 ns in ten cycles while vtune falls by
   43 mV. The ring's own frequency creeps from 555 to 580 MHz between 60 and 160 ns at ss with vtune
   nearly still, and it still does when the run starts from an operating point that includes the ring and
   its bias (tried and left out, since it gave 1.60 at tt and 17.0 at ss). The ring, most likely its
   floating band-bank plates, had not reached its steady cycle when the reference started. The start gate
   now opens at 150 ns and the start-voltage search measures from 160 to 200 ns, which gave 0.25 at tt and
   2.8 at ss in the ten-cycle step run alone. The row stays open at ss.

Lock-voltage search that would not settle
   The search for the ten-cycle run's start voltage aimed at 3e-5 of 562.5 MHz, but the frequency in its
   40 ns window moves by about 1e-4 with the filter's own settling, so the secant steps wandered. It now
   aims at 1e-4, keeps its closest trial after five runs and prints that trial's residual error.

Block benches at the wrong supply
   Four block benches set ``.param vdd=1.2`` for runs of their own, and the blocks bench put the corner's
   header ahead of them, so ngspice kept 1.2 V at ss and ff (the pump's mismatch read 1.08% at ss against
   1.40% at 1.14 V). The benches no longer set vdd, and the blocks bench puts the corner's supply last, as
   signoff does for a deck.

Loop deck too slow
   The settling deck took 160,000 time points for 3 us, because ngspice takes the print step (20 ps) as its
   largest step. A 100 ps print step left the edges to the step control, and the behavioural loop's CPU time
   fell from 152 s to 59 s.

Preset code left at the old unit
   After the pump's code unit was halved, the settling and ten-cycle decks still ran at code 9, half the
   current of the loop budget, and in a clean-clone sign-off run the settling run at tt held no lock at its
   end (lock_typical 0 cycles). Both decks now run at the code that the trim picks at tt and N = 9 (18),
   which the ten-cycle deck takes from the same constant as the settling deck.

Loop bench over its time-out
   In the same run the loop bench at ff had not finished after 60 minutes. It ran its own band search and
   tuning curve, two start-voltage searches, the ten-cycle run, the 3 us settling run, the two phase steps
   and the block benches for the model, some 7000 s of CPU a corner, with six benches sharing 8 cores. The
   band and tuning curve now come from the ring bench that the model's parameters need anyway, and the
   bench's time-out is 100 minutes. A larger largest step did not help: in standalone settling runs outside
   signoff, at 250 and 500 ps the settling deck took 1118 and 1099 s for 1.8 us at tt, because its time
   points sit at the switching edges of each cycle (about 280 a cycle), not between them. A 1.8 us settling
   run left the mean phase error at 92 ps at tt and 314 ps at ss, against 8.0 ps at tt for 3 us in
   ``.ci/run`` on a clean clone of 99fb08e, since the error's slow tail through the filter's zero is still
   decaying, so the run stays at 3 us. The benches stay over their CPU budget (signoff/pending).

Benches over their CPU budget
   In ``.ci/run`` on a clean clone of f1018da the benches took 393 CPU-minutes against the plan's 240. Three
   attempts on the settling deck's cost, each on 300 ns of the low-gain phase-step deck at tt from the loop
   bench's folder of the clean-clone run of 99fb08e, run outside signoff with one ngspice thread:

   * As it stands the run took 196 s: 2166 equations, 594 transistors, 5696 accepted and 1415 rejected time
     points and 25,391 iterations, with 90% of the time in loading the matrix, that is in evaluating PSP.
   * A largest step of 500 ps, or a print step of 1 ns, cut the accepted time points to 4023 and 3860 but
     the CPU only to 185 and 182 s (iterations 21,985 and 21,428): the points between the edges converge in
     one iteration each, and the edges take the rest.
   * PSP compiled with OpenVAF from the kit's own Verilog-A without its operating-point derivatives took
     195 s, against 196 s for the same source compiled as shipped and 199 s for the kit's library, run side
     by side: the model's cost is its equations, not its outputs.
   * Ending the settling run at 2.5 us (from the same run's 3 us traces) would leave a mean phase error of
     24 ps at tt and 58 ps at ss that is still falling (8.0 and 11.5 ps at 3 us), a figure of the tail
     through the filter's zero, not of the static error.

   The cost sits in the PFD: 377 of the 594 transistors, of which the four flip-flops of the window, miss and
   dummy paths and the twelve kit delay cells of the window clocks take 232, and every time point evaluates
   them. The phase steps now end 1.2 and 0.7 us after their step instead of 1.5 and 0.8 us, 0.4 us less of the
   deck a corner. A high-gain step at edge 28 instead of 40 would save 0.19 us more, but in a standalone run at
   tt it moved the high-gain settling time from 346 to 376 ns, since the gain switch at edge 10 leaves a drift
   of some 8 ps through the filter's zero until about edge 36, so the step stays at edge 40.

   The ten-cycle run needed two to four start-voltage searches and then ran again at the voltage of the
   best one, because its reference was placed from that search's feedback edge. Its deck now times the
   reference from its own first feedback edge after 160 ns, so it runs at the voltage that the searches
   predict after at most two of them; in ``.ci/run`` on a clean clone of 76c04c8 it gave a correction of
   0.22, 3.19 and 0.21 at tt, ss and ff (0.23, 2.91 and 0.23 on f1018da), with start offsets of 221, 225 and
   241 ps. The capture is analog: an XSPICE trigger
   lowered trtol to 1 for the whole deck and took a search from 411 to 961 s of CPU at ss.

   In ``.ci/run`` on a clean clone of 76c04c8 the benches took 416 CPU-minutes and the whole run 65 minutes,
   though they simulate less than on f1018da: the same 3 us settling run took 2190 s at tt against 1749 s,
   so the machine ran 25% slower. The benches stay over their budget (signoff/pending); a leaner window
   detector in the PFD is the next step.

   The lean PFD (239 transistors against 384, README "Phase detector") took the loop bench at tt from 3409 s
   of CPU on commit 2971299 to 2384 s on commit 62fbbd3, run side by side with ``signoff sim`` outside CI
   (settling run 924 to 580 s, ten-cycle run 978 to 565 s, phase steps 509 and 406 to 340 and 247 s). That
   is a cut of 30%, short of the third that the plan asks, and the charge-per-cycle bench that the loop bench
   has run since (89 s) is most of the difference. The same PFD raised the pump's gain near lock at ss,
   where its pulses to the pump switches are close to the edge at which they no longer rise fully: the
   charge per cycle grows 2.39 times as fast as the DC current in low gain at ss (blocks bench at ss outside
   CI, 1.69 with the PFD before), while tt stays as it was (19.6 against 19.5 uA near zero offset). Both are
   open (signoff/pending, ``cpu-budget`` and ``pump-near-lock-gain``).

   Runs V and X of the README (51.1 and 59.7 minutes) ran well over run Q's 41.2 minutes once the ring bench
   read every band at 0.1 and 1.1 V. Three changes followed, each with every bench figure unchanged:

   * The loop bench ran the whole ring bench (400 s of CPU at tt outside CI) for one band. It now runs the
     ring at VP in every band for the band search and then in the kept band and band 4 alone (172 s), and the
     model refuses a run that reaches a band that its parameter file does not hold. Band 4 is there because
     the phase step wakes in the sequencer's band at reset until the override reaches the feedback domain:
     a file of the kept band alone stopped the model's phase step at band 4. The loop and temperature
     benches run the divider for its delays alone (15.5 s against 111.2 s).
   * The blocks bench starts the ring's noise runs when its ring bench ends, at the band and lock voltage
     that the model then finds, instead of after every block bench and the model.
   * Runs off the benches' longest chains at a niceness of 10 (run Y, 4bacd71) took 60.2 minutes: the chains
     ended early, but a loop bench's own ring and divider, niced, waited 46 minutes, and that bench ended 12
     minutes after the rest. A processor-sharing estimate from run V's CPU figures (outside the project) had
     put the same scheme at 38 minutes of benches; it took no account of the short runs ahead of a chain.
     Everything runs at one priority again.

   Run Z (9d5dd5c) took 49.2 minutes and 338 CPU-minutes, still over run Q's 41.2 minutes and the plan's 30.
   The blocks bench's ring bench and the noise runs after it are now the longest chain (``cpu-budget``).

Model
-----

Slower tail after a phase step at ss
   After the 30 degree phase step in low gain at ss the model settled within 5% in 1102 ns against the
   settling deck's 907 ns, while the overshoots agreed (11.4 and 11.0%): the model's tail decayed with some
   830 ns against the deck's 670 ns (clean-clone run of 99fb08e). Neither the ring's input capacitance nor
   the divider's delay moves the model by 1%. A standalone PFD-and-pump run outside CI at the lock voltage
   (code 18, low gain, vctrl held) showed the cause: the charge per reference cycle grows with the phase
   offset at 20.5 uA (fC per ns) on average between -100 and +100 ps at ss and 17.8 uA at tt, against 16.2 and
   14.3 uA between -300 and -150 ps and the 15.4 and 14.2 uA that the model takes from the pump bench's DC
   currents. Near lock the loop gain on transistors is some 25 to 33% above the model's, and the tail through
   the filter's zero is faster. The model on the same ss parameters with a pump 20% stronger settles in
   949 ns. The fix, a bench of the charge per cycle against phase offset near lock and a model term from it,
   followed (next entry).

Settling agreement of 57% at ss
   The clean-clone CI run of commit 1cfcdfa, the first with wire loads on the pump, filter, divider and bias,
   ended with settling agreement at 56.8% at ss, over its 20%: in low gain the model settled in 998 ns against
   the settling deck's 636 ns, and the same model on the same parameter file of the commit before gave 998 ns
   too, so the change lay in the blocks and not in the model. A PFD-and-pump bench with vctrl held at 0.5 V (benches/pfd_cp_gain.sp,
   outside CI at ss) gave the charge per cycle against the phase offset at the PFD's pins: near lock it grows
   at 22 uA at code 16 in step 0, against the pump's DC current of 12.3 uA, and at 71 against 48 uA in step 3;
   past 150 ps it returns to within 30% of the DC current. The wire loads on the pump's gating lines raised it
   from the 18 uA of the cells before them. A first model term, the excess over the ideal PFD's charge in
   proportion to the pump current, overshot (low-gain settling 526 against 636 ns, high gain 250 against
   373 ns), because at code 23 the excess slope is 12.9 uA, not 14.4. The bench now measures the charge at
   code 16 in step 0 and in step 3, and the model takes the excess linear in the pump current through those
   two points and adds it at each PFD reset. Settling then agrees within 1.2 and 2.7% at tt, 8.3 and 6.4% at
   ss and 0.1 and 8.3% at ff (low and high gain), and overshoot within 6.4 and 7.4%, 12.9 and 12.8%, and 4.3
   and 8.0% (run J, loop bench). The model's static phase error follows the table's zero, some 25 to 30 ps at
   tt, as the deck's does.

Second operating point of the charge-per-cycle bench
   The bench first ran step 3 as a second transient after ``alterparam`` and ``reset``. At the four ss
   crossings at -40 C (``make crossings``) that second operating point failed through gmin and source
   stepping, so those cases wrote no parameter file. Both currents now come from one transient: the step bits
   rise after the last step 0 cycle, the feedback ramp starts again from a second source through a
   behavioural switch where both sources are low, and three cycles settle before step 3 is measured (with
   two, the first step 3 cycle read 9% off at ss). At ss, 1.26 V, -40 C with wcs passives the single
   operating point still failed at the enable buffer's inner node; ``rshunt=1e12``, as in the PFD bench,
   lets it converge, and moves the charge by 0.5 pA times 16 ns at most.

Relock over its limit at ss
   The same CI run gave relock 1.249 us at ss (N = 7), over the 1.2 us row, which had been met at 1.18 us in
   run G. With the pump's charge per cycle in the model it is 1.2005 us (N = 9, return phase 225 degrees;
   run J, blocks bench at ss). A trace of that case shows the cause: over the dropout the
   PFD's down flip-flop stays set, so the first returning reference edge pairs with a feedback edge from
   before the dropout and every later one with the feedback edge before it. The error then starts between
   minus one period and zero whatever the return phase, here -14.9 ns where +1.1 ns was the short way; the
   loop slews at 1.26 ns a cycle, overshoots by 3.3 ns, and the tail through the zero resistor and C1 keeps
   the error near the 1.55 ns late threshold until 0.9 us, after which lock needs its 16 quiet cycles and two
   windows. Return phases from 247.5 to 337.5 degrees relock in 0.32 to 0.40 us.

   Fix: the logic now clears the PFD while the reference is lost and releases it on the second falling
   reference edge after the loss ends, so the first pulse after a dropout starts with whichever edge comes
   first (the PFD gained a ``clear`` input that drives both flip-flops' D low). A first version released it
   on the falling fb edge, which the model placed half a period from the rising one; the divider's fb is
   high for only one oscillator period, so on the chip that release would have come just after the rising
   edge and kept the long way for a reference returning late. The model run on the parameter files of run
   K's blocks bench, outside CI, gave relock 0.816, 0.495 and 0.848 us at tt, ss and ff, against 1.104,
   1.2005 and 0.960 us before, with every other figure of the model unchanged. The pfd bench prints the
   clear's and the release's delays (``tclear_ns``, ``trelease_ns``), which must match the feedback-to-down
   latency. The reset pulse moved by under 2 ps at each corner (194.7 to 196.5 ps at tt, standalone pfd
   bench).

Pump gain near lock above its DC current
   The same bench shows that the trimmed loop's small-signal gain near lock in low gain is 1.42 to 1.69
   times what the bandwidth rows take (design review U13, run J). Across a cycle near zero offset at ss the steering gates swing in
   about 200 ps against the PFD's 250 ps pulse, and the up source's node moves by 20 mV while its current is
   steered from the dump node to vctrl. Attempt 1: two inverters (inv_2, inv_4) after each of the four gating
   cells, outside CI at ss, left the slope near zero at 19 to 20 uA against 12.3 uA, so the gate edges are not
   the whole cause. A copy of the charge bench that also times the PFD's output pulses (outside CI, at ss
   and tt, code 16, step 0) splits the cause. The difference of the up and down widths follows the offset
   with a slope of 1.12 near zero at ss and 1.0 farther out, so the PFD adds little. The pump adds the
   rest: with the up pulse fixed near 240 ps, each picosecond of down pulse takes 12.4 uA at 415 ps, 13.4 uA at
   370 ps, 16.3 uA at 325 ps and about 19 uA at 280 ps. The charge per picosecond grows as the pulse
   shortens, which a switching transient of a few hundred picoseconds at each source's node gives, so the
   next step is the pump's steering (the source nodes' capacitance and the dump node's tracking), not
   the PFD.

   The next attempts used a pump-alone bench outside CI at ss, code 16, step 0 and 0.5 V: up or down pulses of
   150 to 500 ps from kit buffers, alone or against a 240 ps pulse on the other side that ends with them. With
   the cell as it is, each picosecond of down pulse took 29, 23 and 19 uA from 200 to 240, 240 to 280 and 280
   to 325 ps, and of up pulse 22, 19 and 17 uA (DC 12.4 and 12.3 uA); a 150 ps down pulse gave no charge. The
   excess is the pump's alone. At ss the o21ai_1 and a21oi_1 cells take 100 to 170 ps per edge into the
   steering pairs, not short against the pulse. Attempt 2: ideal gate drivers with edges of about 60 ps
   brought the down side to 12.3 to 13.6 uA over 150 to 325 ps and the up side to 14.9 to 13.8 uA. The same
   bench with attempt 1's inverters gave 19 and 17 uA on the down side from 240 to 325 ps and lost every down
   pulse of 200 ps or less, because the slow first stage still sets the width. Attempt 3: each steering gate
   as one stronger stage from its PFD line (a21oi_2 on both up gates, with hold and test on static inputs,
   nor2_2 and nand2_2 on the down gates) gave 13.2 to 13.9 uA on the down side and 14.2 to 15.8 uA on the up
   side from 200 to 325 ps. On the ``pfd_cp_gain`` bench, a straight line through the three offsets either
   side of the zero, over the DC current at 0.5 V, went from 1.37 and 1.21 (low and high gain) to 1.16 and
   1.10 at tt, from 1.61 and 1.37 to 1.18 and 1.14 at ss and from 1.18 and 1.16 to 1.15 and 1.05 at ff. The
   bench's 20 ps step scatters the charge by about 0.3 fC a cycle; at 5 ps the same fit goes from 1.36 and
   1.20 to 1.13 and 1.10 at tt, from 1.63 and 1.38 to 1.22 and 1.17 at ss and from 1.23 and 1.15 to 1.09 and
   1.08 at ff. Every DC figure of the ``cp``, ``cp_hold`` and ``cp_noise`` benches was unchanged at the three
   corners and at the ``cp`` bench's four temperature extremes, and ``pfd_cp_stop`` moved by under 0.4%, but
   the net current of overlapping pulses (``ilock_na``) rose from 6.3 to 18.7 nA at tt, 12.9 to 28.2 at ff,
   19.1 to 39.6 at tt and 125 C, 45.0 to 69.1 at ff and 125 C, -1.3 to 10.4 at tt and -40 C and 2.2 to 4.3 at
   ss and -40 C, against 22.7 to 13.7 at ss. The same a21oi_2 on all four gates, whose stacks match the
   present cells', gave 14.7, 6.5 and 20.3 nA at tt, ss and ff, and 1 fF more on the down line moved that by
   -0.3 to 3.4 nA, so no one line length restores every corner. The cell is therefore unchanged.

   What is left is the up source's node. The 80 um source puts about 87 fF on it (PSP's cdd at ss) and the
   switch's transconductance is 133 uS at 12.3 uA, so the node settles in about 0.7 ns. The node sits near
   0.61 V with the switches' bodies at vdd, so they conduct only near the bottom of their gate swing; a
   crossing near mid-supply leaves both off for most of an edge, and the node rises by 12 to 14 mV at each
   edge at ss, even with ideal drivers. That charge reaches vctrl during the pulse and the dump node after it,
   so a short pulse carries less than its share. The dump node sits 15.6 mV above vctrl at ss, from the
   follower pair's drains 0.26 V apart at L = 0.5 um; L = 2 um took that to 10.4 mV, and an ideal source
   holding dump at vctrl moved the up side by only 0.3 to 0.6 uA, so tracking is not the lever.
   Make-before-break on the up pair is the next step, the falling gate reaching ground before the rising gate
   leaves it, with equal delays on both sides so that the net current in lock holds. A cross-coupled version
   on a221oi_1, the only kit AOI with a third input, lost every pulse of 200 ps or less at ss. Another on
   a21oi_2, with the down gates fed back directly and the up gates through or2_1, was worse on the pump-alone
   bench at ss: 34 and 22 uA on the down side from 200 to 280 ps, and a step in the up charge between 370 and
   415 ps. Open (signoff/pending, ``pump-near-lock-gain``).

Pump driving vctrl past the rails
   After a 2 us dropout, a reference that returned almost a whole period late (N = 7, return phase 247.5
   degrees) drove vctrl in high gain to -0.12 V in the model, since its pump curves were held at their end
   values outside 0.3 to 0.9 V. The charge taken from C1 on the way then set a slow tail, and the relock at ss
   took 1.23 us on the quiet ring (blocks bench at ss outside CI). A cp bench swept to the rails at ss
   (outside CI) holds the down current to 0.1 V and the up current to 1.0 V, and both fall to zero at the
   rail, so the model now stops each source at its rail: 1.18 us for the same case. The relock time at ss
   stays close to its limit and moves from 0.96 to 1.25 us when the ring's frequencies are scaled by 0.97 to
   1.03 in the model, because the worst return phase makes the loop take the long way round.

Trim count under its budget with the quiet ring
   The trim's fine pair counted a difference of 78 at ss and N = 6 (run Q), against the 80 of design review
   T5: the quiet ring's oscillator gain at ss is lower, so the test step at code 28 moved fewer counts, and one
   count was 1.3% of the code. The test step now runs at code 30 and the trim constant is scaled by 30/28, so
   the trimmed codes stay where they were at ss and ff (tt at N = 6 moves from 22 to 21); run V gives 84 at ss,
   and its test step ends at 0.904 V at ff, over the pump's 0.9 V (signoff/pending, ``trim-step``).
   A longer count window would have lengthened the cold start at ss, 6.15 us against its 6.5 us.

Tuning curves held at their ends
   The model held each band's frequency at its 0.3 and 0.9 V values beyond them (design review U7), so a
   trim step or an acquisition past 0.9 V read too flat a curve. The ring bench now reads each band at 0.1 and
   1.1 V too: at tt band 7 runs 833 MHz at 1.1 V where the held curve gave 777 MHz, and the cold start at
   N = 9 moved from 5.79 to 5.87 us (run W).

Sizing tables
-------------

Transit frequency from the wrong capacitance
   PSP's ``cgg`` leaves out the overlap, so gm / (2 pi cgg) gave 26.9 GHz against PSP's own 14.6 GHz (tt,
   L = 0.26 um, VGS = 0.6 V). An AC run gave 2.710 fF, equal to cgg plus both overlaps, which the table uses.

Delay table not settled
   A single 3 ns period was too short at L = 0.26 um (the output reached 1.144 V instead of 1.2 V). Periods are
   now 4 ns at L = 0.13 um and 8 ns at L = 0.26 um with a step of a 2000th of the period.
