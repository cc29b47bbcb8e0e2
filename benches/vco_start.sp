Ring oscillator start with its bias from zero

* supplies
vsupply vdd 0 {vdd}
vring vdd vdd_ring 0
vbuffers vdd vdd_buffers 0
.csparam supply={vdd}

* joint enable of the bias and the ring through a kit buffer, low at the start unless
* enable_from is 1
.param enable_from=0
venable enable_in 0 pwl(0 {enable_from*vdd} 2n {enable_from*vdd} 2.1n {vdd})
xenable en enable_in vdd 0 sg13g2_buf_1

* bias
xbias en ibias_cp ibias vdd 0 bias
xpump_input ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* band 4 and VP, where the band search starts
vband2 band2 0 {vdd}
vband1 band1 0 0
vband0 band0 0 0
vtune vtune 0 0.4

* ring
xvco vtune band2 band1 band0 en p0 p45 p90 p135 n0 n45 n90 n135 ibias vdd_ring 0 vco

* buffers with lane loads
xbuffer_p0 p0 lane_p0 vdd_buffers 0 qbuf
xbuffer_p45 p45 lane_p45 vdd_buffers 0 qbuf
xbuffer_p90 p90 lane_p90 vdd_buffers 0 qbuf
xbuffer_p135 p135 lane_p135 vdd_buffers 0 qbuf
xbuffer_n0 n0 lane_n0 vdd_buffers 0 qbuf
xbuffer_n45 n45 lane_n45 vdd_buffers 0 qbuf
xbuffer_n90 n90 lane_n90 vdd_buffers 0 qbuf
xbuffer_n135 n135 lane_n135 vdd_buffers 0 qbuf
clane_p0 lane_p0 0 40f
clane_p45 lane_p45 0 40f
clane_p90 lane_p90 0 40f
clane_p135 lane_p135 0 40f
clane_n0 lane_n0 0 40f
clane_n45 lane_n45 0 40f
clane_n90 lane_n90 0 40f
clane_n135 lane_n135 0 40f

* Put stage 0 out of step with the rest, so that the ring leaves the parked pattern
* as soon as its starving current flows instead of waiting at the metastable point.
.ic v(p0)=0 v(p45)=0 v(p90)=0 v(p135)=0 v(n0)=1.1 v(n45)=1.1 v(n90)=1.1 v(n135)=1.1

.options method=trap
.control
set num_threads=1
let half = $&supply/2
let f_op_mhz = -1

* Take the frequency with the filters at their operating point first, from a short run
* with everything enabled, as the ring bench does.
alterparam enable_from=1
reset
tran 40p 40n
let t_first = -1
let t_last = -1
let t_second = -1
meas tran t_first when v(p0)=$&half rise=1 td=10n
meas tran t_second when v(p0)=$&half rise=2 td=10n
meas tran t_last when v(p0)=$&half rise=last
if t_first > 0 & t_second > t_first & t_last > t_second
  let periods = floor((t_last - t_first)/(t_second - t_first) + 0.5)
  let const.f_op_mhz = periods/(t_last - t_first)/1e6
end

* Run from zero. The last 100 ns give the settled period, and 0.8 us leave the band
* search's first count at ss and -40 C (about 126 cycles at 330 MHz after a
* 0.3 us start) well inside the run.
alterparam enable_from=0
reset
tran 40p 800n uic
let failures = 0
if f_op_mhz < 0
  echo "no frequency from the operating point"
  let failures = failures + 1
end

* find the joint enable and the filter release
let t_enable = -1
let t_release = -1
meas tran t_enable when v(en)=$&half rise=1
meas tran t_release when v(xvco.settled_buf)=$&half rise=1
if t_enable <= 0 | t_release <= t_enable
  echo "no enable or no filter release found"
  let failures = failures + 1
  let t_release = 790e-9
end
let nbias_release_v = -1
let pbias_release_v = -1
let nbias_final_v = -1
let pbias_final_v = -1
meas tran nbias_release_v find v(xvco.nbias) at=$&t_release
meas tran pbias_release_v find v(xvco.pbias) at=$&t_release
meas tran nbias_final_v find v(xvco.nbias) at=799e-9
meas tran pbias_final_v find v(xvco.pbias) at=799e-9

* Collect every rising edge of p0 up to the last one, so that no meas looks past it.
let edges = vector(600)*0
let count = 0
let t_final = -1
meas tran t_final when v(p0)=$&half rise=last
let t_from = t_enable
while t_from < t_final & count < 600
  let t_edge = -1
  meas tran t_edge when v(p0)=$&half rise=1 td=$&t_from
  if t_edge <= t_from
    break
  end
  let edges[count] = t_edge
  let count = count + 1
  let t_from = t_edge + 1e-12
end

* Take the settled period from the last 100 ns, then the start from the last period
* that lies more than 0.5% from it.
let ring_start_ns = -1
let search_margin_ns = -1
let f_settled_mhz = -1
let first_count_ns = -1
let last = count - 1
let settled_from = 0
if count > 130
  let tail = 0
  while edges[last - tail] > 700e-9
    let tail = tail + 1
  end
  let settled_from = last - tail + 1
  if tail >= 20
    let steady = (edges[last] - edges[last - tail])/tail
    let f_settled_mhz = 1/steady/1e6
    let s = last
    while s > 0
      if abs(edges[s] - edges[s - 1] - steady) > 0.005*steady
        break
      end
      let s = s - 1
    end
    if s > 0 & s < settled_from
      let ring_start_ns = (edges[s] - t_enable)*1e9
    end
  end

  * The sequencer requests the band search's first count on its 22nd fb edge, after two
  * more for the fb reset's release, and the window opens some reference cycles later.
  * Taking 21 fb cycles of N = 6 from the first ring edge (126 ring cycles) errs early.
  let first_count_ns = (edges[126] - t_enable)*1e9
  let search_margin_ns = first_count_ns - ring_start_ns
end
if ring_start_ns < 0
  echo "no start found: $&count rising edges"
  let failures = failures + 1
end
if first_count_ns > 700
  echo "the first count falls inside the settled window"
  let failures = failures + 1
end
if nbias_release_v < 0 | pbias_release_v < 0 | nbias_final_v < 0 | pbias_final_v < 0
  let failures = failures + 1
end
let release_ns = (t_release - t_enable)*1e9

* Band 4 switches out only its largest capacitors, whose plates have settled by the
* last 50 ns of the run.
let plate_low_b4_v = 10
let plate_high_b4_v = -10
foreach node p0 n0 p45 n45 p90 n90 p135 n135
  let plate_low = 10
  let plate_high = -10
  meas tran plate_low min v(xvco.bank2_{$node}) from=750n to=800n
  meas tran plate_high max v(xvco.bank2_{$node}) from=750n to=800n
  if plate_low > 9 | plate_high < -9
    let failures = failures + 1
  end
  if plate_low < plate_low_b4_v
    let plate_low_b4_v = plate_low
  end
  if plate_high > plate_high_b4_v
    let plate_high_b4_v = plate_high
  end
end
let settled_over_op_pct = 100*(f_settled_mhz/f_op_mhz - 1)

* print the figures, or only an error if any measurement failed
if failures > 0
  echo "error = 1"
else
  echo "ring_start_ns = $&ring_start_ns"
  echo "search_margin_ns = $&search_margin_ns"
  echo "first_count_ns = $&first_count_ns"
  echo "f_settled_mhz = $&f_settled_mhz"
  echo "f_op_mhz = $&f_op_mhz"
  echo "settled_over_op_pct = $&settled_over_op_pct"
  echo "release_ns = $&release_ns"
  echo "nbias_release_v = $&nbias_release_v"
  echo "pbias_release_v = $&pbias_release_v"
  echo "nbias_final_v = $&nbias_final_v"
  echo "pbias_final_v = $&pbias_final_v"
  echo "plate_low_b4_v = $&plate_low_b4_v"
  echo "plate_high_b4_v = $&plate_high_b4_v"
end
.endc
.end
