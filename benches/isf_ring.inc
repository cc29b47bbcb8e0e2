* Ring with its bias, buffers and lane loads
.subckt isf_ring en vtune band2 band1 band0 p0 p45 p90 p135 n0 n45 n90 n135 vdd

* enable and bias
xring_enable ring_en en vdd 0 sg13g2_buf_1
xbias en ibias_cp ibias vdd 0 bias
xpump_input ibias_cp ibias_cp 0 0 sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ring
xvco vtune band2 band1 band0 ring_en p0 p45 p90 p135 n0 n45 n90 n135 ibias vdd 0 vco

* buffers with lane loads
xbuffer_p0 p0 lane_p0 vdd 0 qbuf
xbuffer_p45 p45 lane_p45 vdd 0 qbuf
xbuffer_p90 p90 lane_p90 vdd 0 qbuf
xbuffer_p135 p135 lane_p135 vdd 0 qbuf
xbuffer_n0 n0 lane_n0 vdd 0 qbuf
xbuffer_n45 n45 lane_n45 vdd 0 qbuf
xbuffer_n90 n90 lane_n90 vdd 0 qbuf
xbuffer_n135 n135 lane_n135 vdd 0 qbuf
clane_p0 lane_p0 0 40f
clane_p45 lane_p45 0 40f
clane_p90 lane_p90 0 40f
clane_p135 lane_p135 0 40f
clane_n0 lane_n0 0 40f
clane_n45 lane_n45 0 40f
clane_n90 lane_n90 0 40f
clane_n135 lane_n135 0 40f
.ends isf_ring
