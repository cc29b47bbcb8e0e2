Ring node noise at held instants of the cycle

{{RING}}

* supplies and inputs
vsupply vdd 0 {vdd}
venable en 0 {vdd}
vband2 band2 0 {{BAND2}}
vband1 band1 0 {{BAND1}}
vband0 band0 0 {{BAND0}}
vtune vtune 0 {{VTUNE}}
xring en vtune band2 band1 band0 p0 p45 p90 p135 n0 n45 n90 n135 vdd isf_ring

* Every ring node is held, and p0's source carries the short-circuit noise current,
* which a 1 ohm transresistance turns into the voltage that .noise needs.
vhold_p0 p0 0 dc 0 ac 1
vhold_p45 p45 0 0
vhold_p90 p90 0 0
vhold_p135 p135 0 0
vhold_n0 n0 0 0
vhold_n45 n45 0 0
vhold_n90 n90 0 0
vhold_n135 n135 0 0
hprobe probe 0 vhold_p0 1

.control
set num_threads=1
set sqrnoise
{{INSTANTS}}
.endc
.end
