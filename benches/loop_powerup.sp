Hualock power-up with the bias enabled from reset

* Supply ramped from zero in 20 ns. bias_en is high from reset, so the bias and the ring are enabled as
* the supply rises. The logic holds the reset band and code with preset and hold high, as in calibration.
vsupply vdd 0 pwl(0 0 20n {vdd})
.csparam supply={vdd}
vreference refsource 0 pulse(0 {vdd} 5n 100p 100p 7.9n 16n)
rreference refsource ref_in 50

* Logic outputs at reset
vcalibrate calibrate 0 {vdd}
vlogic_low logic_low 0 0
xhigh high vdd 0 sg13g2_tiehi
xlow low logic_low vdd 0 sg13g2_buf_2
xpreset preset calibrate vdd 0 sg13g2_buf_2
xhold hold calibrate vdd 0 sg13g2_buf_2

* Analog blocks, band 4, code 16, N = 9
xbias high ibias_cp ibias_vco vdd 0 bias
xpfd ref_in fb high low up upb dn dnb early late miss vdd 0 pfd
xholdpump hold_pump hold miss vdd 0 sg13g2_or2_1
xcp up upb dn dnb high low low low low low low hold_pump low ibias_cp vctrl vdd 0 cp
xlpf vctrl vtune low low preset vdd 0 lpf
xvco vtune high low low high p0 p45 p90 p135 n0 n45 n90 n135 ibias_vco vdd 0 vco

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
xdiv clk_div low low high low fb vdd 0 div

.options method=trap
.control
set num_threads=1
let half = $&supply/2

tran 25p 250n

* count the rising edges of the divider's phase and of fb from 150 ns, well after the ramp
let ring_edges = 0
let t_from = 150n
while ring_edges < 200
  let t_edge = -1
  meas tran t_edge when v(p45)=$&half rise=1 td=$&t_from
  if t_edge <= t_from
    break
  end
  let ring_edges = ring_edges + 1
  let t_from = t_edge + 1e-12
end
let fb_edges = 0
let t_from = 150n
while fb_edges < 50
  let t_edge = -1
  meas tran t_edge when v(fb)=$&half rise=1 td=$&t_from
  if t_edge <= t_from
    break
  end
  let fb_edges = fb_edges + 1
  let t_from = t_edge + 1e-12
end

* mean of p45, which sits near half the supply on a running ring
let p45_average_v = -1
meas tran p45_average_v avg v(p45) from=150n to=250n
echo "ring_edges = $&ring_edges"
echo "fb_edges = $&fb_edges"
echo "p45_average_v = $&p45_average_v"
.endc
.end
