Quadrature buffer delay, duty cycle and power at 562.5 MHz

* supplies
vsupply vdd 0 {vdd}
vbuffer vdd vdd_buffer 0
.csparam supply={vdd}
.param period=1.7778n

* ring-like source through a 50 ohm source and a stage-sized inverter
vclock clock_source 0 pulse(0 {vdd} 0.2n 100p 100p {period/2-100p} {period})
rsource clock_source clock 50
xmdriver_n ring clock 0 0 sg13_lv_nmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u
xmdriver_p ring clock vdd vdd sg13_lv_pmos w=0.65u l=0.13u as=0.221p ad=0.221p ps=1.98u pd=1.98u

* Size the driver and its load so the buffer input gets edges like a ring output in
* the band nearest 562.5 MHz at tt (about 300 ps rising and 150 ps falling, 20 to 80%).
xring_load ring 0 cparasitic c=40f

* buffer under test with its lane load
xdut ring out vdd_buffer 0 qbuf
clane out 0 40f

.options method=trap
.control
set num_threads=1
let half = $&supply/2
tran 2p 12n

* pair each ring edge after the fourth period with the lane edge that follows it
let start = 4*1.7778e-9
let low = 0.2*$&supply
let high = 0.8*$&supply
foreach name tpr tpr_in tpf tpf_in t_next t_next_in rise_start rise_end fall_start fall_end i_buffer
  let $name = -1
end
meas tran tpr_in when v(ring)=$&half rise=1 td=$&start
meas tran tpr when v(out)=$&half rise=1 td=$&tpr_in
meas tran tpf_in when v(ring)=$&half fall=1 td=$&tpr_in
meas tran tpf when v(out)=$&half fall=1 td=$&tpf_in
meas tran t_next_in when v(ring)=$&half rise=1 td=$&tpf_in
meas tran t_next when v(out)=$&half rise=1 td=$&t_next_in
meas tran i_buffer avg i(vbuffer) from=$&tpr to=$&t_next

* edges at the lane
meas tran rise_start when v(out)=$&low rise=1 td=$&tpr_in
meas tran rise_end when v(out)=$&high rise=1 td=$&rise_start
meas tran fall_start when v(out)=$&high fall=1 td=$&tpf_in
meas tran fall_end when v(out)=$&low fall=1 td=$&fall_start

let ok = 1
if tpr_in < 0 | tpr < tpr_in | tpf < tpf_in | t_next < t_next_in | tpf_in < tpr_in | t_next_in < tpf_in | rise_end < rise_start | fall_end < fall_start
  let ok = 0
end
if ok = 1
  let rise_ps = (tpr - tpr_in)*1e12
  let fall_ps = (tpf - tpf_in)*1e12
  let mean_ps = (rise_ps + fall_ps)/2
  let duty_out = (tpf - tpr)/(t_next - tpr)
  let duty_in = (tpf_in - tpr_in)/(t_next_in - tpr_in)
  let duty_pct = abs(duty_out - duty_in)*100
  let edge_rise_ps = (rise_end - rise_start)*1e12
  let edge_fall_ps = (fall_end - fall_start)*1e12
  let power_uw = i_buffer*$&supply*1e6
  echo "tpd_ps = $&mean_ps"
  echo "tpr_ps = $&rise_ps"
  echo "tpf_ps = $&fall_ps"
  echo "duty_error_pct = $&duty_pct"
  echo "edge_rise_ps = $&edge_rise_ps"
  echo "edge_fall_ps = $&edge_fall_ps"
  echo "power_uw = $&power_uw"
else
  echo "error = 1"
end
.endc
.end
