Ring oscillator charge kicks against an unkicked copy

{{RING}}

* supplies and inputs
vsupply vdd 0 {vdd}
venable en 0 {vdd}
vband2 band2 0 {{BAND2}}
vband1 band1 0 {{BAND1}}
vband0 band0 0 {{BAND0}}
vtune vtune 0 {{VTUNE}}

* Two copies with their own bias share the time grid, so a kick's phase shift is read
* against the quiet copy and the integration error common to both cancels.
xkicked en vtune band2 band1 band0 kicked_p0 kicked_p45 kicked_p90 kicked_p135
+ kicked_n0 kicked_n45 kicked_n90 kicked_n135 vdd isf_ring
xquiet en vtune band2 band1 band0 quiet_p0 quiet_p45 quiet_p90 quiet_p135
+ quiet_n0 quiet_n45 quiet_n90 quiet_n135 vdd isf_ring

* charge kicks into p0 of the kicked copy
ikick 0 kicked_p0 pwl(
+ {{KICKS}} )

* Start both copies from the same parked pattern with stage 0 out of step, so
* they oscillate in step from the first nanosecond.
.ic v(kicked_p0)=0 v(kicked_p45)=0 v(kicked_p90)=0 v(kicked_p135)=0
+ v(kicked_n0)=1.1 v(kicked_n45)=1.1 v(kicked_n90)=1.1 v(kicked_n135)=1.1
.ic v(quiet_p0)=0 v(quiet_p45)=0 v(quiet_p90)=0 v(quiet_p135)=0
+ v(quiet_n0)=1.1 v(quiet_n45)=1.1 v(quiet_n90)=1.1 v(quiet_n135)=1.1

* Gear, not trap: with trap at 200 steps a cycle the kicked ring kept drifting against the quiet one
* by about 0.2% of their offset every cycle (5 fs a cycle after one 3 fC kick at tt), and only reltol
* 1e-4 stopped it, for 1.5 times the CPU. With Gear at the same steps the offset settles within about
* 1% of the kick's shift some ten cycles after the kick.
.options method=gear
.control
set num_threads=1
tran {{STEP}} {{STOP}} 0 {{STEP}}
wrdata {{OUTPUT}} v(kicked_p0) v(quiet_p0) v(quiet_p45) v(quiet_p90) v(quiet_p135) v(quiet_n0) v(quiet_n45) v(quiet_n90) v(quiet_n135)
.endc
.end
