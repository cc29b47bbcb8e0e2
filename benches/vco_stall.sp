Ring oscillator started in its common-mode rest state

* supplies
vsupply vdd 0 {vdd}
vring vdd vdd_ring 0
vbuffers vdd vdd_buffers 0
.csparam supply={vdd}

* enables high from the start
venable enable_in 0 {vdd}
xenable en enable_in vdd 0 sg13g2_buf_1

* bias
xbias en ibias_cp ibias vdd 0 bias
xpump_input ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* band 4 and VP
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

* Hold both halves of each stage equal, high and low from stage to stage, which is the ring's static
* state. The operating point then has every bias line at its running value.
.ic v(p0)={vdd} v(n0)={vdd} v(p45)=0 v(n45)=0 v(p90)={vdd} v(n90)={vdd} v(p135)=0 v(n135)=0

.options method=trap
.control
set num_threads=1
let half = $&supply/2
tran 20p 100n

* count the rising edges of p0 over the last 50 ns
let ring_edges = 0
let t_from = 50n
while ring_edges < 200
  let t_edge = -1
  meas tran t_edge when v(p0)=$&half rise=1 td=$&t_from
  if t_edge <= t_from
    break
  end
  let ring_edges = ring_edges + 1
  let t_from = t_edge + 1e-12
end

* mean of p0, which sits near half the supply on a running ring
let p0_average_v = -1
meas tran p0_average_v avg v(p0) from=50n to=100n
echo "ring_edges = $&ring_edges"
echo "p0_average_v = $&p0_average_v"
.endc
.end
