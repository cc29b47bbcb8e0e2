Hualock ten-cycle transistor run
* Every analog block on transistors, started in lock at N = 9: the preset code, low gain, lock flag high, pump
* released just before the first reference edge, which leads the next feedback edge by the start offset. The
* logic's steady outputs in lock come from sources through kit buffers; the hold input stands for the
* logic's hold.
.include {{PARAMETERS}}
* The whole deck finds no reliable operating point, so the run starts (uic) from the operating point of
* the deck without its buffers and divider, which start from zero, and the ring from its parked pattern. A
* transmission gate holds vctrl at the start voltage while the ring starts, and opens before the
* measurement.
.options method=trap klu

* Supply and reference
vdd vdd 0 {vdd}
rref refsource ref_in 50

* Reference timed from the feedback. The first feedback rising edge after tarm sets the time of the first
* reference edge (t0), one reference period later less the start offset, so that the reference leads the next
* feedback edge by the offset whatever the ring's phase. The pump's hold falls 1 ns before t0, and with tarm
* past the run's end the reference stays low and hold high. The capture is analog (armed by a low feedback
* after tarm, set by the next high, each within a picosecond), because an XSPICE device would lower trtol to
* 1 for the whole deck and more than double its CPU time. elapsed counts the nanoseconds from tarm to the edge.
barm 0 armed i = 1m * u(time - {tarm}) * u({vdd / 2} - v(fb)) * (1 - v(armed))
carm armed 0 1f
rarm armed 0 1e12
bcapture 0 captured i = 1m * u(v(armed) - 0.5) * u(v(fb) - {vdd / 2}) * (1 - v(captured))
ccapture captured 0 1f
rcapture captured 0 1e12
belapsed 0 elapsed i = 1u * u(time - {tarm}) * u(0.5 - v(captured))
celapsed elapsed 0 1f
relapsed elapsed 0 1e15
* t0 in nanoseconds
bstart tstart 0 v = {(tarm + 1 / fref - toffset) * 1e9} + v(elapsed)
rtstart tstart 0 1meg
bref refsource 0 v = {vdd} * 0.25 * (1 + tanh((time - v(tstart) * 1e-9 + 0.25 / fref) / 50p))
+ * (1 + tanh(60 * sin(2 * pi * fref * (time - v(tstart) * 1e-9))))
bhold hold 0 v = {vdd} * 0.5 * (1 - tanh((time - v(tstart) * 1e-9 + 1n) / 20p))
* The ring's enable rises at 3 ns, which holds its release timer empty through the uic start, so that the
* bypass charges the starving lines back. The operating point takes the enable's DC value, high.
venable ring_enable 0 dc {vdd} pwl(0 0 3n 0 3.1n {vdd})

* Logic outputs in lock
vlogic_high logic_high 0 {vdd}
vlogic_low logic_low 0 0
xhigh high logic_high vdd 0 sg13g2_buf_2
xlow low logic_low vdd 0 sg13g2_buf_2

* Analog blocks
xbias high ibias_cp ibias_vco vdd 0 bias
xpfd ref_in fb high low up upb dn dnb early late miss vdd 0 pfd
xholdpump hold_pump hold miss vdd 0 sg13g2_or2_1
xcp up upb dn dnb {{CODE}} low low hold_pump low ibias_cp vctrl vdd 0 cp
xlpf vctrl vtune low low low vdd 0 lpf
xvco vtune {{BAND2}} {{BAND1}} {{BAND0}} ring_enable p0 p45 p90 p135 n0 n45 n90 n135 ibias_vco vdd 0 vco

* Buffers: lanes, divider clock, calibration clock and two dummies
xbuffer_p0 p0 clk_i_p vdd 0 qbuf
xbuffer_p90 p90 clk_q_p vdd 0 qbuf
xbuffer_n0 n0 clk_i_n vdd 0 qbuf
xbuffer_n90 n90 clk_q_n vdd 0 qbuf
xbuffer_p45 p45 clk_div vdd 0 qbuf
xbuffer_p135 p135 ckosc vdd 0 qbuf
xbuffer_n45 n45 dummy_n45 vdd 0 qbuf
xbuffer_n135 n135 dummy_n135 vdd 0 qbuf
clane_i_p clk_i_p 0 40f
clane_q_p clk_q_p 0 40f
clane_i_n clk_i_n 0 40f
clane_q_n clk_q_n 0 40f
cdummy_n45 dummy_n45 0 40f
cdummy_n135 dummy_n135 0 40f
cckosc ckosc 0 10f

* Divider, N = 9
xdiv clk_div low low high low fb vdd 0 div

* Start at the lock voltage
vstart start 0 {vlock}
vfix fix 0 pwl(0 {vdd} {tfix} {vdd} {tfix+200p} 0)
vfixb fixb 0 pwl(0 0 {tfix} 0 {tfix+200p} {vdd})
xfixn vctrl fix start 0 sg13_lv_nmos w=4u l=0.13u
xfixp vctrl fixb start vdd sg13_lv_pmos w=8u l=0.13u
{{INITIAL}}
.tran 35p {tstop} uic
.control
run
wrdata loop_ten.txt v(ref_in) v(fb) v(clk_div) i(vdd) v(vtune)
.endc
