PFD and pump with the reference stopped in lock

* Supply and bias
vsupply vdd 0 {vdd}
ven enin 0 {vdd}
xenable en enin vdd 0 sg13g2_buf_1
xbias en ibias ibias_vco vdd 0 bias
xvcoload ibias_vco ibias_vco 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u

* Reference through 50 ohm: four edges in step with the feedback, then stopped
vref refsource 0 pwl(0 0 8n 0 8.1n {vdd} 16n {vdd} 16.1n 0 24n 0 24.1n {vdd} 32n {vdd} 32.1n 0
+ 40n 0 40.1n {vdd} 48n {vdd} 48.1n 0 56n 0 56.1n {vdd} 64n {vdd} 64.1n 0)
rref refsource ref_in 50

* Feedback from a kit buffer, as from the divider
vfb fbsource 0 pulse(0 {vdd} 8n 100p 100p 7.9n 16n)
xfb fb fbsource vdd 0 sg13g2_buf_2

* Logic outputs in lock: code 18, step 0, lock high, hold low; preset only at the start
vhigh logic_high 0 {vdd}
vlow logic_low 0 0
vpreset presetin 0 pwl(0 {vdd} 4n {vdd} 4.1n 0)
xhigh high logic_high vdd 0 sg13g2_buf_2
xlow low logic_low vdd 0 sg13g2_buf_2
xpreset preset presetin vdd 0 sg13g2_buf_2

* PFD, pump held by miss, filter
xpfd ref_in fb high low up upb dn dnb early late miss vdd 0 pfd
xholdpump hold_pump low miss vdd 0 sg13g2_or2_1
xcp up upb dn dnb high low low high low low low hold_pump low ibias pump_out vdd 0 cp
vpump pump_out vctrl 0
xlpf vctrl vtune low low preset vdd 0 lpf

.options method=trap
.control
tran 20p 120n
meas tran q_total integ i(vpump) from=66n to=120n
meas tran t_miss when v(miss)=0.6 rise=1 td=60n
let q_stop_fc = abs(q_total)*1e15
let tmiss_ns = t_miss*1e9 - 72
let dv_c1_mv = abs(q_total)/38p*1e3
echo "q_stop_fc = $&q_stop_fc"
echo "dv_c1_mv = $&dv_c1_mv"
echo "tmiss_hold_ns = $&tmiss_ns"
.endc
.end
