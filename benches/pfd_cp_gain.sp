PFD and pump: charge per reference cycle against phase offset near lock, at two pump currents

* The model's pump delivers its DC current for the width of each PFD pulse, and the pump's switching
* charge adds to that near lock. This bench gives the model the measured charge per cycle at code 16 in
* step 0 and in step 3 (the basis of the pump bench's curves, and the top of its gain steps) with vctrl
* held at 0.5 V, over nine offsets from about -180 to +180 ps at the PFD's pins. It is the coarse sweep of
* the loop and temperature benches; the blocks bench takes the fine one (pfd_cp_slope). Both currents come
* from one transient, so that no second operating point is needed; rshunt lets the operating point
* converge at ss, 1.26 V and -40 C.

* Supply and bias
vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
ven enin 0 {vdd}
xenable en enin vdd 0 sg13g2_buf_1
xbias en ibias ibias_vco vdd 0 bias
xvcoload ibias_vco ibias_vco 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u

* Reference through 50 ohm, rising every 16 ns from 8 ns
vref refsource 0 pulse(0 {vdd} 8n 100p 100p 7.9n 16n)
rref refsource ref_in 50

* Feedback from a kit buffer, as from the divider, 45 ps slower a cycle than the reference: at the pins the
* offset ramps by 45 ps a cycle from about -180 ps at cycle 2 (the buffer adds some 90 ps at ss). The ramp
* starts again at reference cycle 13 for step 3; the switch at 212 ns falls where both sources are low.
vfblow fblow 0 pulse(0 {vdd} 7.639n 100p 100p 7.9n 16.045n)
vfbhigh fbhigh 0 pulse(0 {vdd} 215.639n 100p 100p 7.9n 16.045n)
bfb fbsource 0 v = time < 212n ? v(fblow) : v(fbhigh)
xfb fb fbsource vdd 0 sg13g2_buf_2

* Logic outputs in lock: code 16 (code4 high), arm high, hold and test low; both step bits low up to
* 182 ns, after the last step 0 cycle, and high after, with three cycles to settle before step 3 is measured
* (two left the first step 3 cycle 9% off at ss)
vhigh logic_high 0 {vdd}
vlow logic_low 0 0
vstep logic_step 0 pwl(0 0 182n 0 182.1n {vdd})
xhigh high logic_high vdd 0 sg13g2_buf_2
xlow low logic_low vdd 0 sg13g2_buf_2
xstep step logic_step vdd 0 sg13g2_buf_2

* PFD and pump into a held vctrl; the current through vpump is the pump's output, up positive
xpfd ref_in fb high low up upb dn dnb early late miss vdd 0 pfd
xcp up upb dn dnb high low low low low step step low low ibias pump_out vdd 0 cp
vpump pump_out vctrl 0
vhold vctrl 0 0.5

.options method=trap rshunt=1e12
.control
tran 20p 388n
meas tran vheld_low avg v(vctrl) from=2n to=178n
meas tran vheld_high avg v(vctrl) from=242n to=386n
echo "vctrl_low_v = $&vheld_low"
echo "vctrl_high_v = $&vheld_high"
* Reference cycles 0 and 1 (11 to 14 in step 3) let the pump settle; cycles 2 to 10 (15 to 23) are
* measured. Each cycle's window runs from 6 ns before its reference edge to 10 ns after, which holds both
* of its pulses.
let run = 0
while run le 1
  let k = 2
  while k le 10
    let cycle = k + 13*run
    let ta = 2n + cycle*16n
    let tb = 18n + cycle*16n
    meas tran qcycle integ i(vpump) from=$&ta to=$&tb
    meas tran tref when v(ref_in)=v(mid) rise=1 td=$&ta
    meas tran tfb when v(fb)=v(mid) rise=1 td=$&ta
    let q_fc = qcycle*1e15
    let offset_ps = (tfb - tref)*1e12
    if run eq 0
      echo "offset_low_ps_c$&k = $&offset_ps"
      echo "charge_low_fc_c$&k = $&q_fc"
    else
      echo "offset_high_ps_c$&k = $&offset_ps"
      echo "charge_high_fc_c$&k = $&q_fc"
    end
    let k = k + 1
  end
  let run = run + 1
end
.endc
.end
