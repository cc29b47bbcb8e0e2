Ring bias chain noise referred to vtune

* supplies
vsupply vdd 0 {vdd}
venable en 0 {vdd}

* bias
xbias en ibias_cp ibias vdd 0 bias
xpump_input ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* band and tuning inputs
vband2 band2 0 {{BAND2}}
vband1 band1 0 {{BAND1}}
vband0 band0 0 {{BAND0}}
vtune vtune 0 dc {{VTUNE}} ac 1

* ring
xvco vtune band2 band1 band0 en p0 p45 p90 p135 n0 n45 n90 n135 ibias vdd 0 vco

* Hold the ring in one static state. p0 sits at mid-supply with its NMOS pulling and n0
* with its PMOS pulling, so their holding currents are the stage's pull-down and pull-up.
vhold_p0 p0 0 {vdd/2}
vhold_n0 n0 0 {vdd/2}
vhold_p135 p135 0 {vdd}
vhold_n135 n135 0 0
vhold_p45 p45 0 0
vhold_n45 n45 0 {vdd}
vhold_p90 p90 0 {vdd}
vhold_n90 n90 0 0

* A half-stage's delay goes as 1/Ipull, so the ring's period goes as 1/Ip + 1/In and its
* relative change weights each current's relative change by the other's share.
.param weight_n=1 weight_p=1
bperiod period 0 v = i(vhold_p0)*weight_n + i(vhold_n0)*weight_p

.control
set sqrnoise
op
let in0 = i(vhold_p0)
let ip0 = i(vhold_n0)
let total = abs(in0) + abs(ip0)
let weight_n = abs(ip0)/total/in0
let weight_p = abs(in0)/total/ip0
let pull_down = abs(in0)*1e6
let pull_up = abs(ip0)*1e6
echo "pull_down_ua = $&pull_down"
echo "pull_up_ua = $&pull_up"
alterparam weight_n = $&weight_n
alterparam weight_p = $&weight_p
reset

* Run one narrow noise band at each frequency, so that every device's share is a density there.
foreach frequency {{FREQUENCIES}}
  let upper = $frequency*{{SPAN}}
  noise v(period) vtune lin 2 $frequency $&upper 1
  echo "spot $frequency"
  print all
  destroy all
end
.endc
