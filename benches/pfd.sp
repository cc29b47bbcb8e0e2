* Phase-frequency detector testbench

.param period = 16n
.param early_offset = 0
.param late_offset = 0
.param npulses = 2
.param armdelay = 10n
.param fbwidth = 1.6n
.param refwidth = {period/2}

* supply
vsupply vdd 0 {vdd}
vground vss 0 0

* feed the reference and feedback through 50 ohm
* The divider's fb is high for about one oscillator period, so the feedback pulses here are fbwidth wide
* while the reference keeps its 50% duty.
vref ref_src 0 pulse(0 {vdd} 4n 100p 100p {refwidth-100p} {period} {npulses})
rref ref_src ref_in 50
* lag the feedback in the second cycle and lead it in the third
vfb fb_src 0 pwl(0 0 4n 0 4.1n {vdd} {4n+fbwidth} {vdd} {4.1n+fbwidth} 0
+ {20n+early_offset} 0 {20.1n+early_offset} {vdd} {20n+fbwidth+early_offset} {vdd} {20.1n+fbwidth+early_offset} 0
+ {36n-late_offset} 0 {36.1n-late_offset} {vdd} {36n+fbwidth-late_offset} {vdd} {36.1n+fbwidth-late_offset} 0
+ 52n 0 52.1n {vdd} {52n+fbwidth} {vdd} {52.1n+fbwidth} 0 60n 0 60.1n {vdd} {60n+fbwidth} {vdd} {60.1n+fbwidth} 0
+ 68n 0 68.1n {vdd})
rfb fb_src fb 50
* clear the held down pulse at the next feedback edge, then release before the one after
vclear clear_src 0 pwl(0 0 54n 0 54.1n {vdd} 62n {vdd} 62.1n 0)
rclear clear_src clear 50
* raise arm before the measured cycles
varm arm_src 0 pulse(0 {vdd} {armdelay} 100p 100p 1 2)
rarm arm_src arm 50

xdut ref_in fb arm clear up upb dn dnb early late miss vdd vss pfd

* load the outputs with the pump switch inputs (the cell carries the wire to them)
xlup1 up_l up vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlup2 up_l up vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlupb1 upb_l upb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlupb2 upb_l upb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xldn1 dn_l dn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xldn2 dn_l dn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xldnb1 dnb_l dnb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xldnb2 dnb_l dnb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* load the flags with logic inputs
xlearly1 early_l early vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xlearly2 early_l early vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xllate1 late_l late vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xllate2 late_l late vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u
xlmiss1 miss_l miss vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u
xlmiss2 miss_l miss vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u

.options method=trap trtol=1 rshunt=1e12

.control
set num_threads=1
save v(vdd) v(ref_in) v(fb) v(clear) v(up) v(upb) v(dn) v(dnb) v(early) v(late) v(miss)

* time the pulses over two locked cycles
* A 100 ps step moves the pulse edges by up to 20 ps, so this short run takes a 10 ps step.
echo "pfd: zero offset"
tran 10p 24n 0 10p
let half = v(vdd)[0] / 2
set half = "$&half"

* measure the second cycle at zero offset
let t0 = 18n
let up_rise = -1
let up_fall = -1
let dn_rise = -1
let dn_fall = -1
let ref_rise = -1
let fb_rise = -1
meas tran ref_rise when v(ref_in)=half rise=1 from=t0
meas tran fb_rise when v(fb)=half rise=1 from=t0
meas tran up_rise when v(up)=half rise=1 from=t0
meas tran up_fall when v(up)=half fall=1 from=t0
meas tran dn_rise when v(dn)=half rise=1 from=t0
meas tran dn_fall when v(dn)=half fall=1 from=t0
if (ref_rise lt 0) | (fb_rise lt 0) | (up_rise lt 0) | (up_fall lt 0) | (dn_rise lt 0) | (dn_fall lt 0)
  echo "error = 1"
else
  let both_rise = up_rise
  if dn_rise gt up_rise
    let both_rise = dn_rise
  end
  let both_fall = up_fall
  if dn_fall lt up_fall
    let both_fall = dn_fall
  end
  let tpulse_ps = (both_fall - both_rise) * 1e12
  let skew_ps = abs((up_fall - up_rise) - (dn_fall - dn_rise)) * 1e12
  * With both inputs together the up pulse outlasts the down pulse by the fb path's extra
  * delay, so the signed width difference is the skew that the loop sees.
  let tfb_minus_ref_ps = ((up_fall - up_rise) - (dn_fall - dn_rise)) * 1e12
  let tref_up_ps = (up_rise - ref_rise) * 1e12
  let tfb_dn_ps = (dn_rise - fb_rise) * 1e12
  echo "tpulse_ps = $&tpulse_ps"
  echo "skew_ps = $&skew_ps"
  echo "tfb_minus_ref_ps = $&tfb_minus_ref_ps"
  echo "tref_up_ps = $&tref_up_ps"
  echo "tfb_dn_ps = $&tfb_dn_ps"
end

* check complement alignment at the pump switches
let upb_fall = -1
let upb_rise = -1
let dnb_fall = -1
let dnb_rise = -1
meas tran upb_fall when v(upb)=half fall=1 from=t0
meas tran upb_rise when v(upb)=half rise=1 from=t0
meas tran dnb_fall when v(dnb)=half fall=1 from=t0
meas tran dnb_rise when v(dnb)=half rise=1 from=t0
if (upb_fall lt 0) | (upb_rise lt 0) | (dnb_fall lt 0) | (dnb_rise lt 0) | (up_rise lt 0) | (dn_rise lt 0)
  echo "error = 1"
else
  let tupb_ps = max(abs(upb_fall - up_rise), abs(upb_rise - up_fall)) * 1e12
  let tdnb_ps = max(abs(dnb_fall - dn_rise), abs(dnb_rise - dn_fall)) * 1e12
  echo "tupb_skew_ps = $&tupb_ps"
  echo "tdnb_skew_ps = $&tdnb_ps"
end

* run on, stop the reference, then clear and release
echo "pfd: missing reference and clear"
tran 10p 70n 0 100p
let half = v(vdd)[0] / 2

* check the flags stay low after the second cycle
let early_zero = -1
let late_zero = -1
let miss_zero = -1
meas tran early_zero find v(early) at=30n
meas tran late_zero find v(late) at=30n
meas tran miss_zero find v(miss) at=30n
if (early_zero lt -0.5) | (late_zero lt -0.5) | (miss_zero lt -0.5)
  echo "error = 1"
else
  let flags_zero = (early_zero gt half) + (late_zero gt half) + (miss_zero gt half)
  echo "flags_zero = $&flags_zero"
end

* time miss from the first missing reference edge
let due = 4n + 2 * 16n
let miss_rise = -1
meas tran miss_rise when v(miss)=half rise=1
if miss_rise lt 0
  echo "error = 1"
else
  let tmiss_ns = (miss_rise - due) * 1e9
  echo "tmiss_ns = $&tmiss_ns"
end

* time the clear from the feedback edge that takes it, and the next set after the release
let dn_cleared = -1
let dn_held = -1
let dn_again = -1
meas tran dn_cleared when v(dn)=half fall=1 from=55n
meas tran dn_held find v(dn) at=59n
meas tran dn_again when v(dn)=half rise=1 from=63n
if (dn_cleared lt 0) | (dn_held lt half) | (dn_again lt 0)
  echo "error = 1"
else
  let tclear_ns = (dn_cleared - 60.05n) * 1e9
  let trelease_ns = (dn_again - 68.05n) * 1e9
  echo "tclear_ns = $&tclear_ns"
  echo "trelease_ns = $&trelease_ns"
end

* bisect both thresholds, early in the second cycle and late in the third
echo "pfd: early and late thresholds"
alterparam npulses = 0
set early_low = 0.3e-9
set early_high = 2.0e-9
set late_low = 0.3e-9
set late_high = 2.0e-9
foreach pass 1 2 3 4 5
  let early_mid = ($early_low + $early_high) / 2
  let late_mid = ($late_low + $late_high) / 2
  set early_mid = "$&early_mid"
  set late_mid = "$&late_mid"
  alterparam early_offset = $early_mid
  alterparam late_offset = $late_mid
  reset
  tran 10p 42n 0 100p
  let early_flag = -1
  meas tran early_flag find v(early) at=30n
  if early_flag gt $half
    set early_high = $early_mid
  else
    set early_low = $early_mid
  end
  if v(late)[length(v(late)) - 1] gt $half
    set late_high = $late_mid
  else
    set late_low = $late_mid
  end
end
let thr_early_ns = ($early_low + $early_high) / 2 * 1e9
let thr_late_ns = ($late_low + $late_high) / 2 * 1e9
echo "thr_early_ns = $&thr_early_ns"
echo "thr_late_ns = $&thr_late_ns"
.endc

.end
