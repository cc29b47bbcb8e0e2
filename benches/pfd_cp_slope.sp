PFD and pump: fine sweep of the charge per reference cycle near lock, at two pump currents

* Supply and bias
vsupply vdd 0 {vdd}
vmid mid 0 {vdd/2}
ven enin 0 {vdd}
xenable en enin vdd 0 sg13g2_buf_1
xbias en ibias ibias_vco vdd 0 bias
xvcoload ibias_vco ibias_vco 0 0 sg13_lv_nmos w=8u l=1u ng=4 as=1.82p ad=1.82p ps=11.82u pd=11.82u

* Reference through 50 ohm, rising every 8 ns from 8 ns
* Half the loop's reference period is enough for the lock pulse and the pump to settle, and it halves the
* points of the sweep. The charge of each cycle comes from its pulses, so it does not depend on the period.
vref refsource 0 pulse(0 {vdd} 8n 100p 100p 3.9n 8n)
rref refsource ref_in 50

* Feedback from a kit buffer, 20 ps slower a cycle than the reference
* The offset at the pins is about -100 ps at cycle 4 and +100 ps at cycle 14 at tt (the buffer adds some
* 20 ps more at ss). The ramp starts again for step 3 so that cycle k + 19 has the offset of cycle k; the
* switch at 126 ns falls where both are low.
vfblow fblow 0 pulse(0 {vdd} 7.75n 100p 100p 3.9n 8.02n)
vfbhigh fbhigh 0 pulse(0 {vdd} 119.65n 100p 100p 3.9n 8.02n)
bfb fbsource 0 v = time < 126n ? v(fblow) : v(fbhigh)
xfb fb fbsource vdd 0 sg13g2_buf_2

* Logic outputs in lock
* Code 16, arm high, hold and test low. Both step bits rise at 125.5 ns, after the last step 0 cycle.
* Step 3 takes about 60 ns to settle at ss (48 ns left its first cycle 0.3 fC off), so eight cycles
* pass before it is measured.
vhigh logic_high 0 {vdd}
vlow logic_low 0 0
vstep logic_step 0 pwl(0 0 125.5n 0 125.6n {vdd})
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
* The 5 ps step holds the pulse edges to about 1 ps, which a 20 ps step a cycle needs.
tran 5p 278n
meas tran vheld_low avg v(vctrl) from=2n to=124n
meas tran vheld_high avg v(vctrl) from=130n to=276n
echo "vctrl_low_v = $&vheld_low"
echo "vctrl_high_v = $&vheld_high"

* measure cycles 4 to 14 and 23 to 33
* The bias settles over the first 40 ns. Each window runs from 3 ns before its reference edge to 5 ns
* after, which holds both pulses and the pump's settling.
let run = 0
while run le 1
  let k = 4
  while k le 14
    let cycle = k + 19*run
    let ta = 5n + cycle*8n
    let tb = 13n + cycle*8n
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
