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

Closed loop
-----------

Ten-cycle deck without an operating point
   The whole transistor deck found no operating point: the kit's tie cells went to NaN, and the filter and the
   idle preset ladder floated on their initial conditions. The logic's levels now come from sources through
   kit buffers, every node has a 1 G shunt, and the filter is held near its start voltage through 10 M.

Loop deck too slow
   The settling deck took 160,000 time points for 3 us, because ngspice takes the print step (20 ps) as its
   largest step. A 100 ps print step left the edges to the step control and cut the run by a factor of
   three on the behavioural loop.

Sizing tables
-------------

Transit frequency from the wrong capacitance
   PSP's ``cgg`` leaves out the overlap, so gm / (2 pi cgg) gave 26.9 GHz against PSP's own 14.6 GHz (tt,
   L = 0.26 um, VGS = 0.6 V). An AC run gave 2.710 fF, equal to cgg plus both overlaps, which the table uses.

Delay table not settled
   A single 3 ns period was too short at L = 0.26 um (the output reached 1.144 V instead of 1.2 V). Periods are
   now 4 ns at L = 0.13 um and 8 ns at L = 0.26 um with a step of a 2000th of the period.
