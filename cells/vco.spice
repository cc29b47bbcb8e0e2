* Ring oscillator
.subckt vco vtune band2 band1 band0 en p0 p45 p90 p135 n0 n45 n90 n135 ibias vdd vss

* control inverters
xmen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic only
xmen_p en_b en vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u ; logic only
xmband2_n band2_b band2 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; eight switch gates, static
xmband2_p band2_b band2 vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u ; eight switch gates, static
xmband1_n band1_b band1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; eight switch gates, static
xmband1_p band1_b band1 vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u ; eight switch gates, static
xmband0_n band0_b band0 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; eight switch gates, static
xmband0_p band0_b band0 vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u ; eight switch gates, static

* tuning current
* The tuning path is the one share of the starving current that cannot be filtered, so it runs
* at 16 times the first ring's current, which puts its noise referred to vtune four times lower.
xmtune ptune vtune tune_source vss sg13_lv_nmos w=48u l=0.3u ng=12 as=8.16p ad=8.16p ps=61.1u pd=61.1u ; degenerated V-to-I at 16x the current of the first ring's, which quiets the tuning path, short to keep the vtune load small
xrtune tune_source tune_return vss rppd w=8u l=44u b=0 ; about 1.4 kohm, sets the tuning slope
xmtune_switch tune_return run vss vss sg13_lv_nmos w=64u l=0.13u ng=16 as=10.88p ad=10.88p ps=81.44u pd=81.44u ; opens while parked, under 1% of the degeneration
xmtune_diode ptune ptune vdd vdd sg13_lv_pmos w=63.36u l=0.26u ng=32 as=10.77p ad=10.77p ps=84.8u pd=84.8u ; about 5 uA/um at 0.9 V like the fixed PMOS reference, width sets the tuned share
xmtune_copy ntune ptune vdd vdd sg13_lv_pmos w=32u l=0.26u ng=16 as=5.44p ad=5.44p ps=42.72u pd=42.72u ; half the tuning current to the NMOS side
xmntune_diode ntune ntune vss vss sg13_lv_nmos w=8u l=0.26u ng=16 as=1.36p ad=1.36p ps=18.72u pd=18.72u ; NMOS tuning reference
xmntune_off ntune park vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; turns the tuned NMOS off while parked
xmptune_off ptune run vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; turns the tuned PMOS off while parked

* fixed references
xmbias_in ibias ibias vss vss sg13_lv_nmos w=3.96u l=0.26u ng=8 as=0.8415p ad=0.673p ps=8.36u pd=6.68u ; fixed NMOS reference, 90 uA from the bias block charges the filter fast, width sets the fixed share
xmpbias_sink pref ibias vss vss sg13_lv_nmos w=4.12u l=0.26u ng=8 as=0.876p ad=0.70p ps=8.64u pd=6.96u ; about the fixed NMOS reference
xmpbias pref pref vdd vdd sg13_lv_pmos w=36u l=0.26u ng=16 as=6.63p ad=6.12p ps=44.84u pd=41.44u ; fixed PMOS reference, 5 uA/um

* reference filters
* The fixed share needs no speed, so each of its gate lines is filtered at about 40 kHz, far
* below the loop bandwidth, and the reference devices' noise never reaches the ring. A
* transmission gate shorts each filter resistor until the start release, so that the ring
* starts fast. Each of its devices has a half-width dummy on the capacitor side, driven in
* antiphase, because the channel charge of the switches alone moved the lines by about 0.5 mV
* at the release and the ring by 0.7 to 1%.
xrfilter_n ibias nbias vss rhigh w=0.5u l=135u b=0 ; about 400 kohm, low enough that the starving gates' leakage drops about 1 mV across it
xcfilter_n nbias vss cap_cmim w=81.6u l=81.6u ; about 10 pF, MIM since a MOS gate of that size leaks some 10 nA
xmbypass_n ibias bypass nbias vss sg13_lv_nmos w=10u l=0.13u ng=4 as=1.7p ad=1.7p ps=12.7u pd=12.7u ; NMOS half of the switch, wide enough to charge the filter within some 20 ns
xmbypass_n_dummy nbias settled_buf nbias vss sg13_lv_nmos w=5u l=0.13u ng=2 as=0.85p ad=0.85p ps=6.35u pd=6.35u ; half of xmbypass_n, takes back its channel charge at the release
xmbypass_np ibias settled_buf nbias vdd sg13_lv_pmos w=20u l=0.13u ng=8 as=3.4p ad=3.4p ps=25.4u pd=25.4u ; PMOS half, passes nbias where the NMOS half has too little gate drive (ss, 1.14 V, -40 C)
xmbypass_np_dummy nbias bypass nbias vdd sg13_lv_pmos w=10u l=0.13u ng=4 as=1.7p ad=1.7p ps=12.7u pd=12.7u ; half of xmbypass_np, takes back its channel charge at the release
xmnbias_off nbias en_b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; turns the starving NMOS off while disabled
xrfilter_p pref pbias vss rhigh w=0.5u l=135u b=0 ; about 400 kohm, low enough that the starving gates' leakage drops about 1 mV across it
xcfilter_p vdd pbias cap_cmim w=81.6u l=81.6u ; about 10 pF, MIM since a MOS gate of that size leaks some 10 nA
xmbypass_p pref settled_buf pbias pbias sg13_lv_pmos w=20u l=0.13u ng=8 as=3.4p ad=3.4p ps=25.4u pd=25.4u ; PMOS half of the switch, wide enough to charge the filter within some 20 ns, in its own well on pbias, the higher side while charging, since with the well on vdd both halves lost their gate drive at ss, 1.14 V, -40 C
xmbypass_p_dummy pbias bypass pbias pbias sg13_lv_pmos w=10u l=0.13u ng=4 as=1.7p ad=1.7p ps=12.7u pd=12.7u ; half of xmbypass_p in the same well, takes back its channel charge at the release
xmbypass_pn pref bypass pbias vss sg13_lv_nmos w=10u l=0.13u ng=4 as=1.7p ad=1.7p ps=12.7u pd=12.7u ; NMOS half, passes pbias where the PMOS half has too little gate drive (ss, 1.14 V, -40 C)
xmbypass_pn_dummy pbias settled_buf pbias vss sg13_lv_nmos w=5u l=0.13u ng=2 as=0.85p ad=0.85p ps=6.35u pd=6.35u ; half of xmbypass_pn, takes back its channel charge at the release
xmpbias_off pbias en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; turns the starving PMOS off while disabled

* start release
* The release is timed from the bias current, not from en. A copy of the fixed PMOS reference
* charges the timer capacitor, so settled cannot rise before the bias block's current has
* reached pref, and it crosses about 0.15 us later, once both filters have settled through
* their switches. While disabled, pref sits at vdd and the timer is held empty, so a wake
* from power-down starts like power-up. A deck from its operating point with en high starts
* released, and a deck from zero (uic) starts with the switches closed.
xmtimer settled pref vdd vdd sg13_lv_pmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; about 1.3 uA at tt, long to keep the capacitor small
xctimer settled vss cap_cmim w=15.3u l=15.3u ; about 0.35 pF, crosses about 0.15 us after the current arrives, MIM like the filters so that both follow the cap corner
xmtimer_reset settled en_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; empties the timer while disabled
xmsettle_n settled_b settled vss vss sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; long, since its input ramps slowly
xmsettle_p settled_b settled vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, since its input ramps slowly
xmsettle_buf_n settled_buf settled_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic only, fast edge for the PMOS switch and the NMOS dummy
xmsettle_buf_p settled_buf settled_b vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u ; logic only, fast edge for the PMOS switch and the NMOS dummy
xmbypass_drive_n bypass settled_buf vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic only, fast edge for the NMOS switch and the PMOS dummy
xmbypass_drive_p bypass settled_buf vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u ; logic only, fast edge for the NMOS switch and the PMOS dummy

* Every half-stage inverts, and the return from stage 3 to stage 0 is crossed (p0 is driven
* from p135), which gives the ring its odd inversion. Outputs are named by phase, 45 degrees apart.

* stage 0
xmstarve_p_p0 top_p0 pbias vdd vdd sg13_lv_pmos w=114u l=0.26u ng=48 as=19.94p ad=19.39p ps=135u pd=131.3u ; fixed share, 3.2x the PMOS reference
xmstarve_tune_p_p0 top_p0 ptune vdd vdd sg13_lv_pmos w=44.35u l=0.26u ng=18 as=7.878p ad=7.54p ps=54.17u pd=51.96u ; tuned share, 0.70x the tuning diode
xminv_p_p0 p0 p135 top_p0 vdd sg13_lv_pmos w=36u l=0.13u ng=6 as=8.16p ad=6.12p ps=50.72u pd=38.04u ; switch only, Lmin keeps the node capacitance low
xminv_n_p0 p0 p135 bottom_p0 vss sg13_lv_nmos w=13.5u l=0.13u ng=6 as=3.06p ad=2.295p ps=20.72u pd=15.54u ; switch only, Lmin keeps the node capacitance low
xmstarve_n_p0 bottom_p0 nbias vss vss sg13_lv_nmos w=43.3u l=0.26u ng=82 as=7.54p ad=7.36p ps=74.45u pd=72.76u ; 10.9x the fixed NMOS reference, 2x Lmin for flicker noise
xmstarve_tune_n_p0 bottom_p0 ntune vss vss sg13_lv_nmos w=11.09u l=0.26u ng=21 as=1.89p ad=1.89p ps=25.98u pd=25.98u ; tuned share, 1.39x the NMOS tuning reference
xmlatch_starve_p_p0 latch_top_p0 pbias vdd vdd sg13_lv_pmos w=57.02u l=0.26u ng=24 as=10.5p ad=9.694p ps=71.11u pd=65.64u ; latch current, a third of the stage
xmlatch_p_p0 p0 n0 latch_top_p0 vdd sg13_lv_pmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u ; weak latch, holds the halves complementary
xmlatch_n_p0 p0 n0 latch_bottom_p0 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; weak latch, holds the halves complementary
xmlatch_starve_n_p0 latch_bottom_p0 nbias vss vss sg13_lv_nmos w=14.78u l=0.26u ng=28 as=2.693p ad=2.513p ps=26.61u pd=24.84u ; latch current, a third of the stage
xmstarve_p_n0 top_n0 pbias vdd vdd sg13_lv_pmos w=114u l=0.26u ng=48 as=19.94p ad=19.39p ps=135u pd=131.3u ; fixed share, 3.2x the PMOS reference
xmstarve_tune_p_n0 top_n0 ptune vdd vdd sg13_lv_pmos w=44.35u l=0.26u ng=18 as=7.878p ad=7.54p ps=54.17u pd=51.96u ; tuned share, 0.70x the tuning diode
xminv_p_n0 n0 n135 top_n0 vdd sg13_lv_pmos w=36u l=0.13u ng=6 as=8.16p ad=6.12p ps=50.72u pd=38.04u ; switch only, Lmin keeps the node capacitance low
xminv_n_n0 n0 n135 bottom_n0 vss sg13_lv_nmos w=13.5u l=0.13u ng=6 as=3.06p ad=2.295p ps=20.72u pd=15.54u ; switch only, Lmin keeps the node capacitance low
xmstarve_n_n0 bottom_n0 nbias vss vss sg13_lv_nmos w=43.3u l=0.26u ng=82 as=7.54p ad=7.36p ps=74.45u pd=72.76u ; 10.9x the fixed NMOS reference, 2x Lmin for flicker noise
xmstarve_tune_n_n0 bottom_n0 ntune vss vss sg13_lv_nmos w=11.09u l=0.26u ng=21 as=1.89p ad=1.89p ps=25.98u pd=25.98u ; tuned share, 1.39x the NMOS tuning reference
xmlatch_starve_p_n0 latch_top_n0 pbias vdd vdd sg13_lv_pmos w=57.02u l=0.26u ng=24 as=10.5p ad=9.694p ps=71.11u pd=65.64u ; latch current, a third of the stage
xmlatch_p_n0 n0 p0 latch_top_n0 vdd sg13_lv_pmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u ; weak latch, holds the halves complementary
xmlatch_n_n0 n0 p0 latch_bottom_n0 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; weak latch, holds the halves complementary
xmlatch_starve_n_n0 latch_bottom_n0 nbias vss vss sg13_lv_nmos w=14.78u l=0.26u ng=28 as=2.693p ad=2.513p ps=26.61u pd=24.84u ; latch current, a third of the stage

* stage 1
xmstarve_p_n45 top_n45 pbias vdd vdd sg13_lv_pmos w=114u l=0.26u ng=48 as=19.94p ad=19.39p ps=135u pd=131.3u ; fixed share, 3.2x the PMOS reference
xmstarve_tune_p_n45 top_n45 ptune vdd vdd sg13_lv_pmos w=44.35u l=0.26u ng=18 as=7.878p ad=7.54p ps=54.17u pd=51.96u ; tuned share, 0.70x the tuning diode
xminv_p_n45 n45 p0 top_n45 vdd sg13_lv_pmos w=36u l=0.13u ng=6 as=8.16p ad=6.12p ps=50.72u pd=38.04u ; switch only, Lmin keeps the node capacitance low
xminv_n_n45 n45 p0 bottom_n45 vss sg13_lv_nmos w=13.5u l=0.13u ng=6 as=3.06p ad=2.295p ps=20.72u pd=15.54u ; switch only, Lmin keeps the node capacitance low
xmstarve_n_n45 bottom_n45 nbias vss vss sg13_lv_nmos w=43.3u l=0.26u ng=82 as=7.54p ad=7.36p ps=74.45u pd=72.76u ; 10.9x the fixed NMOS reference, 2x Lmin for flicker noise
xmstarve_tune_n_n45 bottom_n45 ntune vss vss sg13_lv_nmos w=11.09u l=0.26u ng=21 as=1.89p ad=1.89p ps=25.98u pd=25.98u ; tuned share, 1.39x the NMOS tuning reference
xmlatch_starve_p_n45 latch_top_n45 pbias vdd vdd sg13_lv_pmos w=57.02u l=0.26u ng=24 as=10.5p ad=9.694p ps=71.11u pd=65.64u ; latch current, a third of the stage
xmlatch_p_n45 n45 p45 latch_top_n45 vdd sg13_lv_pmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u ; weak latch, holds the halves complementary
xmlatch_n_n45 n45 p45 latch_bottom_n45 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; weak latch, holds the halves complementary
xmlatch_starve_n_n45 latch_bottom_n45 nbias vss vss sg13_lv_nmos w=14.78u l=0.26u ng=28 as=2.693p ad=2.513p ps=26.61u pd=24.84u ; latch current, a third of the stage
xmstarve_p_p45 top_p45 pbias vdd vdd sg13_lv_pmos w=114u l=0.26u ng=48 as=19.94p ad=19.39p ps=135u pd=131.3u ; fixed share, 3.2x the PMOS reference
xmstarve_tune_p_p45 top_p45 ptune vdd vdd sg13_lv_pmos w=44.35u l=0.26u ng=18 as=7.878p ad=7.54p ps=54.17u pd=51.96u ; tuned share, 0.70x the tuning diode
xminv_p_p45 p45 n0 top_p45 vdd sg13_lv_pmos w=36u l=0.13u ng=6 as=8.16p ad=6.12p ps=50.72u pd=38.04u ; switch only, Lmin keeps the node capacitance low
xminv_n_p45 p45 n0 bottom_p45 vss sg13_lv_nmos w=13.5u l=0.13u ng=6 as=3.06p ad=2.295p ps=20.72u pd=15.54u ; switch only, Lmin keeps the node capacitance low
xmstarve_n_p45 bottom_p45 nbias vss vss sg13_lv_nmos w=43.3u l=0.26u ng=82 as=7.54p ad=7.36p ps=74.45u pd=72.76u ; 10.9x the fixed NMOS reference, 2x Lmin for flicker noise
xmstarve_tune_n_p45 bottom_p45 ntune vss vss sg13_lv_nmos w=11.09u l=0.26u ng=21 as=1.89p ad=1.89p ps=25.98u pd=25.98u ; tuned share, 1.39x the NMOS tuning reference
xmlatch_starve_p_p45 latch_top_p45 pbias vdd vdd sg13_lv_pmos w=57.02u l=0.26u ng=24 as=10.5p ad=9.694p ps=71.11u pd=65.64u ; latch current, a third of the stage
xmlatch_p_p45 p45 n45 latch_top_p45 vdd sg13_lv_pmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u ; weak latch, holds the halves complementary
xmlatch_n_p45 p45 n45 latch_bottom_p45 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; weak latch, holds the halves complementary
xmlatch_starve_n_p45 latch_bottom_p45 nbias vss vss sg13_lv_nmos w=14.78u l=0.26u ng=28 as=2.693p ad=2.513p ps=26.61u pd=24.84u ; latch current, a third of the stage

* stage 2
xmstarve_p_p90 top_p90 pbias vdd vdd sg13_lv_pmos w=114u l=0.26u ng=48 as=19.94p ad=19.39p ps=135u pd=131.3u ; fixed share, 3.2x the PMOS reference
xmstarve_tune_p_p90 top_p90 ptune vdd vdd sg13_lv_pmos w=44.35u l=0.26u ng=18 as=7.878p ad=7.54p ps=54.17u pd=51.96u ; tuned share, 0.70x the tuning diode
xminv_p_p90 p90 n45 top_p90 vdd sg13_lv_pmos w=36u l=0.13u ng=6 as=8.16p ad=6.12p ps=50.72u pd=38.04u ; switch only, Lmin keeps the node capacitance low
xminv_n_p90 p90 n45 bottom_p90 vss sg13_lv_nmos w=13.5u l=0.13u ng=6 as=3.06p ad=2.295p ps=20.72u pd=15.54u ; switch only, Lmin keeps the node capacitance low
xmstarve_n_p90 bottom_p90 nbias vss vss sg13_lv_nmos w=43.3u l=0.26u ng=82 as=7.54p ad=7.36p ps=74.45u pd=72.76u ; 10.9x the fixed NMOS reference, 2x Lmin for flicker noise
xmstarve_tune_n_p90 bottom_p90 ntune vss vss sg13_lv_nmos w=11.09u l=0.26u ng=21 as=1.89p ad=1.89p ps=25.98u pd=25.98u ; tuned share, 1.39x the NMOS tuning reference
xmlatch_starve_p_p90 latch_top_p90 pbias vdd vdd sg13_lv_pmos w=57.02u l=0.26u ng=24 as=10.5p ad=9.694p ps=71.11u pd=65.64u ; latch current, a third of the stage
xmlatch_p_p90 p90 n90 latch_top_p90 vdd sg13_lv_pmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u ; weak latch, holds the halves complementary
xmlatch_n_p90 p90 n90 latch_bottom_p90 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; weak latch, holds the halves complementary
xmlatch_starve_n_p90 latch_bottom_p90 nbias vss vss sg13_lv_nmos w=14.78u l=0.26u ng=28 as=2.693p ad=2.513p ps=26.61u pd=24.84u ; latch current, a third of the stage
xmstarve_p_n90 top_n90 pbias vdd vdd sg13_lv_pmos w=114u l=0.26u ng=48 as=19.94p ad=19.39p ps=135u pd=131.3u ; fixed share, 3.2x the PMOS reference
xmstarve_tune_p_n90 top_n90 ptune vdd vdd sg13_lv_pmos w=44.35u l=0.26u ng=18 as=7.878p ad=7.54p ps=54.17u pd=51.96u ; tuned share, 0.70x the tuning diode
xminv_p_n90 n90 p45 top_n90 vdd sg13_lv_pmos w=36u l=0.13u ng=6 as=8.16p ad=6.12p ps=50.72u pd=38.04u ; switch only, Lmin keeps the node capacitance low
xminv_n_n90 n90 p45 bottom_n90 vss sg13_lv_nmos w=13.5u l=0.13u ng=6 as=3.06p ad=2.295p ps=20.72u pd=15.54u ; switch only, Lmin keeps the node capacitance low
xmstarve_n_n90 bottom_n90 nbias vss vss sg13_lv_nmos w=43.3u l=0.26u ng=82 as=7.54p ad=7.36p ps=74.45u pd=72.76u ; 10.9x the fixed NMOS reference, 2x Lmin for flicker noise
xmstarve_tune_n_n90 bottom_n90 ntune vss vss sg13_lv_nmos w=11.09u l=0.26u ng=21 as=1.89p ad=1.89p ps=25.98u pd=25.98u ; tuned share, 1.39x the NMOS tuning reference
xmlatch_starve_p_n90 latch_top_n90 pbias vdd vdd sg13_lv_pmos w=57.02u l=0.26u ng=24 as=10.5p ad=9.694p ps=71.11u pd=65.64u ; latch current, a third of the stage
xmlatch_p_n90 n90 p90 latch_top_n90 vdd sg13_lv_pmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u ; weak latch, holds the halves complementary
xmlatch_n_n90 n90 p90 latch_bottom_n90 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; weak latch, holds the halves complementary
xmlatch_starve_n_n90 latch_bottom_n90 nbias vss vss sg13_lv_nmos w=14.78u l=0.26u ng=28 as=2.693p ad=2.513p ps=26.61u pd=24.84u ; latch current, a third of the stage

* stage 3
xmstarve_p_n135 top_n135 pbias vdd vdd sg13_lv_pmos w=114u l=0.26u ng=48 as=19.94p ad=19.39p ps=135u pd=131.3u ; fixed share, 3.2x the PMOS reference
xmstarve_tune_p_n135 top_n135 ptune vdd vdd sg13_lv_pmos w=44.35u l=0.26u ng=18 as=7.878p ad=7.54p ps=54.17u pd=51.96u ; tuned share, 0.70x the tuning diode
xminv_p_n135 n135 p90 top_n135 vdd sg13_lv_pmos w=36u l=0.13u ng=6 as=8.16p ad=6.12p ps=50.72u pd=38.04u ; switch only, Lmin keeps the node capacitance low
xminv_n_n135 n135 p90 bottom_n135 vss sg13_lv_nmos w=13.5u l=0.13u ng=6 as=3.06p ad=2.295p ps=20.72u pd=15.54u ; switch only, Lmin keeps the node capacitance low
xmstarve_n_n135 bottom_n135 nbias vss vss sg13_lv_nmos w=43.3u l=0.26u ng=82 as=7.54p ad=7.36p ps=74.45u pd=72.76u ; 10.9x the fixed NMOS reference, 2x Lmin for flicker noise
xmstarve_tune_n_n135 bottom_n135 ntune vss vss sg13_lv_nmos w=11.09u l=0.26u ng=21 as=1.89p ad=1.89p ps=25.98u pd=25.98u ; tuned share, 1.39x the NMOS tuning reference
xmlatch_starve_p_n135 latch_top_n135 pbias vdd vdd sg13_lv_pmos w=57.02u l=0.26u ng=24 as=10.5p ad=9.694p ps=71.11u pd=65.64u ; latch current, a third of the stage
xmlatch_p_n135 n135 p135 latch_top_n135 vdd sg13_lv_pmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u ; weak latch, holds the halves complementary
xmlatch_n_n135 n135 p135 latch_bottom_n135 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; weak latch, holds the halves complementary
xmlatch_starve_n_n135 latch_bottom_n135 nbias vss vss sg13_lv_nmos w=14.78u l=0.26u ng=28 as=2.693p ad=2.513p ps=26.61u pd=24.84u ; latch current, a third of the stage
xmstarve_p_p135 top_p135 pbias vdd vdd sg13_lv_pmos w=114u l=0.26u ng=48 as=19.94p ad=19.39p ps=135u pd=131.3u ; fixed share, 3.2x the PMOS reference
xmstarve_tune_p_p135 top_p135 ptune vdd vdd sg13_lv_pmos w=44.35u l=0.26u ng=18 as=7.878p ad=7.54p ps=54.17u pd=51.96u ; tuned share, 0.70x the tuning diode
xminv_p_p135 p135 n90 top_p135 vdd sg13_lv_pmos w=36u l=0.13u ng=6 as=8.16p ad=6.12p ps=50.72u pd=38.04u ; switch only, Lmin keeps the node capacitance low
xminv_n_p135 p135 n90 bottom_p135 vss sg13_lv_nmos w=13.5u l=0.13u ng=6 as=3.06p ad=2.295p ps=20.72u pd=15.54u ; switch only, Lmin keeps the node capacitance low
xmstarve_n_p135 bottom_p135 nbias vss vss sg13_lv_nmos w=43.3u l=0.26u ng=82 as=7.54p ad=7.36p ps=74.45u pd=72.76u ; 10.9x the fixed NMOS reference, 2x Lmin for flicker noise
xmstarve_tune_n_p135 bottom_p135 ntune vss vss sg13_lv_nmos w=11.09u l=0.26u ng=21 as=1.89p ad=1.89p ps=25.98u pd=25.98u ; tuned share, 1.39x the NMOS tuning reference
xmlatch_starve_p_p135 latch_top_p135 pbias vdd vdd sg13_lv_pmos w=57.02u l=0.26u ng=24 as=10.5p ad=9.694p ps=71.11u pd=65.64u ; latch current, a third of the stage
xmlatch_p_p135 p135 n135 latch_top_p135 vdd sg13_lv_pmos w=4.2u l=0.13u as=1.428p ad=1.428p ps=9.08u pd=9.08u ; weak latch, holds the halves complementary
xmlatch_n_p135 p135 n135 latch_bottom_p135 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; weak latch, holds the halves complementary
xmlatch_starve_n_p135 latch_bottom_p135 nbias vss vss sg13_lv_nmos w=14.78u l=0.26u ng=28 as=2.693p ad=2.513p ps=26.61u pd=24.84u ; latch current, a third of the stage

* common-mode stall detector
* Every half stage inverts, so the single-ended loop through both halves holds eight inversions and has
* two static states, with p and n equal in every stage and alternating from stage to stage. A ring that
* powers up with en already high can settle there, since the weak latches cannot break it. A stage whose
* halves are both low conducts through its PMOS pair into stall, and either static state holds two such
* stages; the mirror from ibias drains the short overlaps of a running ring's crossings.
xmstall_p0 stall_mid0 p0 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrow and long, a small gate load on the ring
xmstall_n0 stall n0 stall_mid0 vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrow and long, a small gate load on the ring
xmstall_p45 stall_mid45 p45 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrow and long, a small gate load on the ring
xmstall_n45 stall n45 stall_mid45 vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrow and long, a small gate load on the ring
xmstall_p90 stall_mid90 p90 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrow and long, a small gate load on the ring
xmstall_n90 stall n90 stall_mid90 vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrow and long, a small gate load on the ring
xmstall_p135 stall_mid135 p135 vdd vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrow and long, a small gate load on the ring
xmstall_n135 stall n135 stall_mid135 vdd sg13_lv_pmos w=0.15u l=0.5u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrow and long, a small gate load on the ring
xmstall_leak stall ibias vss vss sg13_lv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; copies the fixed reference, so it follows the ring's own current, and drains what the crossings of a running ring put in
xmstall_reset stall en_b vss vss sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; empties the detector while disabled

* kicker
* A static state gives the parking logic no edge to act on, and a deck that starts in one has its
* operating point there, so a small ring gated by stall runs while the ring rests and parks it for a
* few ns at each rising edge, every 4 to 5 ns until the halves part. Its edges reach the parking logic
* through a capacitor alone, so at DC the kicker cannot act on the ring and the operating point holds
* no loop through the ring's metastable point. While stall is low the kicker rests with kick_d high.
xmkick_nand_pa kick_a stall vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, slows the kicker to a kick every few ns
xmkick_nand_pb kick_a kick_c vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, slows the kicker to a kick every few ns
xmkick_nand_na kick_a kick_c kick_nand_mid vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long, slows the kicker to a kick every few ns
xmkick_nand_nb kick_nand_mid stall vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long, stall on the grounded device, which gave the operating point at ss, 1.14 V, -40 C that stall on the upper one did not
xmkick_b_n kick_b kick_a vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long, slows the kicker to a kick every few ns
xmkick_b_p kick_b kick_a vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, slows the kicker to a kick every few ns
xmkick_c_n kick_c kick_b vss vss sg13_lv_nmos w=0.15u l=1u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; long, slows the kicker to a kick every few ns
xmkick_c_p kick_c kick_b vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; long, slows the kicker to a kick every few ns
xmkick_drive_n kick_d kick_b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic only, a fast edge for the capacitor
xmkick_drive_p kick_d kick_b vdd vdd sg13_lv_pmos w=1.1u l=0.13u as=0.374p ad=0.374p ps=2.88u pd=2.88u ; logic only, a fast edge for the capacitor
xckick kick_d kick cap_cmim w=4.5u l=4.5u ; about 30 fF, lifts kick by most of the supply on each rising edge
xmkick_sink kick ibias vss vss sg13_lv_nmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; copies the fixed reference, empties kick within a few ns of each edge and holds it low at DC
xmkick_sense_n kick_n kick vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; logic only
xmkick_sense_p kick_n kick vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u ; weak, a low threshold keeps the ring parked until kick has fallen most of the way

* parking
* The ring parks with every p node low and every n node high while disabled and for a few ns after each
* kick. With en high stage 0's inverters run against the parking devices, so the tuned share is switched
* off while parked and the devices are wide enough to carry their nodes past the fixed share within one
* kick. Each node carries one parking device of each type, one of them held off, so that the p and n
* nodes see equal loads.
xmpark_nand_pa park en vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic only
xmpark_nand_pb park kick_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic only
xmpark_nand_na park en park_series vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic only
xmpark_nand_nb park_series kick_n vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic only
xmrun_n run park vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; logic only
xmrun_p run park vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; logic only
xmpark_p0 p0 park vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; pulls p0 low past its stage's fixed share within one kick
xmpark_dummy_p0 p0 vdd vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; off, the load of an n node's parking device
xmpark_n0 n0 run vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; pulls n0 high past its stage's fixed share within one kick
xmpark_dummy_n0 n0 vss vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; off, the load of a p node's parking device
xmpark_p45 p45 park vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; pulls p45 low past its stage's fixed share within one kick
xmpark_dummy_p45 p45 vdd vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; off, the load of an n node's parking device
xmpark_n45 n45 run vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; pulls n45 high past its stage's fixed share within one kick
xmpark_dummy_n45 n45 vss vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; off, the load of a p node's parking device
xmpark_p90 p90 park vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; pulls p90 low past its stage's fixed share within one kick
xmpark_dummy_p90 p90 vdd vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; off, the load of an n node's parking device
xmpark_n90 n90 run vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; pulls n90 high past its stage's fixed share within one kick
xmpark_dummy_n90 n90 vss vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; off, the load of a p node's parking device
xmpark_p135 p135 park vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; pulls p135 low past its stage's fixed share within one kick
xmpark_dummy_p135 p135 vdd vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; off, the load of an n node's parking device
xmpark_n135 n135 run vdd vdd sg13_lv_pmos w=1.8u l=0.13u as=0.612p ad=0.612p ps=4.28u pd=4.28u ; pulls n135 high past its stage's fixed share within one kick
xmpark_dummy_n135 n135 vss vss vss sg13_lv_nmos w=0.7u l=0.13u as=0.238p ad=0.238p ps=2.08u pd=2.08u ; off, the load of a p node's parking device

* band bank
* A band bit at 0 switches its capacitors in: band 0 (000) carries all three and is the slowest,
* band 7 (111) none and is the fastest. The two larger capacitors sit above their binary weight, which
* keeps every band step under 15% at ss with a wider span than binary weights give. A switched-out
* bottom plate follows its ring node over about 1 V, so a weak transmission gate holds it on plate_mid
* and it swings between the rails. The gate must stay weak even with plate_mid pulled low: a strong
* one ties the plates together through plate_mid and switches their capacitors back in.
xcband0_p0 p0 bank0_p0 cap_cmim w=3.77u l=3.77u ; 1 unit, about 21 fF
xmband0_p0 bank0_p0 band0_b vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; width scales with its capacitor
xmhold0_n_p0 bank0_p0 band0 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold0_p_p0 bank0_p0 band0_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband1_p0 p0 bank1_p0 cap_cmim w=5.51u l=5.51u ; 2.1 units, evens the band steps
xmband1_p0 bank1_p0 band1_b vss vss sg13_lv_nmos w=11.2u l=0.13u as=3.808p ad=3.808p ps=23.08u pd=23.08u ; width scales with its capacitor
xmhold1_n_p0 bank1_p0 band1 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold1_p_p0 bank1_p0 band1_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband2_p0 p0 bank2_p0 cap_cmim w=8.05u l=8.05u ; 4.6 units, evens the band steps
xmband2_p0 bank2_p0 band2_b vss vss sg13_lv_nmos w=24.3u l=0.13u as=8.262p ad=8.262p ps=49.28u pd=49.28u ; width scales with its capacitor
xmhold2_n_p0 bank2_p0 band2 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold2_p_p0 bank2_p0 band2_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband0_n0 n0 bank0_n0 cap_cmim w=3.77u l=3.77u ; 1 unit, about 21 fF
xmband0_n0 bank0_n0 band0_b vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; width scales with its capacitor
xmhold0_n_n0 bank0_n0 band0 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold0_p_n0 bank0_n0 band0_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband1_n0 n0 bank1_n0 cap_cmim w=5.51u l=5.51u ; 2.1 units, evens the band steps
xmband1_n0 bank1_n0 band1_b vss vss sg13_lv_nmos w=11.2u l=0.13u as=3.808p ad=3.808p ps=23.08u pd=23.08u ; width scales with its capacitor
xmhold1_n_n0 bank1_n0 band1 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold1_p_n0 bank1_n0 band1_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband2_n0 n0 bank2_n0 cap_cmim w=8.05u l=8.05u ; 4.6 units, evens the band steps
xmband2_n0 bank2_n0 band2_b vss vss sg13_lv_nmos w=24.3u l=0.13u as=8.262p ad=8.262p ps=49.28u pd=49.28u ; width scales with its capacitor
xmhold2_n_n0 bank2_n0 band2 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold2_p_n0 bank2_n0 band2_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband0_p45 p45 bank0_p45 cap_cmim w=3.77u l=3.77u ; 1 unit, about 21 fF
xmband0_p45 bank0_p45 band0_b vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; width scales with its capacitor
xmhold0_n_p45 bank0_p45 band0 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold0_p_p45 bank0_p45 band0_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband1_p45 p45 bank1_p45 cap_cmim w=5.51u l=5.51u ; 2.1 units, evens the band steps
xmband1_p45 bank1_p45 band1_b vss vss sg13_lv_nmos w=11.2u l=0.13u as=3.808p ad=3.808p ps=23.08u pd=23.08u ; width scales with its capacitor
xmhold1_n_p45 bank1_p45 band1 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold1_p_p45 bank1_p45 band1_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband2_p45 p45 bank2_p45 cap_cmim w=8.05u l=8.05u ; 4.6 units, evens the band steps
xmband2_p45 bank2_p45 band2_b vss vss sg13_lv_nmos w=24.3u l=0.13u as=8.262p ad=8.262p ps=49.28u pd=49.28u ; width scales with its capacitor
xmhold2_n_p45 bank2_p45 band2 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold2_p_p45 bank2_p45 band2_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband0_n45 n45 bank0_n45 cap_cmim w=3.77u l=3.77u ; 1 unit, about 21 fF
xmband0_n45 bank0_n45 band0_b vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; width scales with its capacitor
xmhold0_n_n45 bank0_n45 band0 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold0_p_n45 bank0_n45 band0_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband1_n45 n45 bank1_n45 cap_cmim w=5.51u l=5.51u ; 2.1 units, evens the band steps
xmband1_n45 bank1_n45 band1_b vss vss sg13_lv_nmos w=11.2u l=0.13u as=3.808p ad=3.808p ps=23.08u pd=23.08u ; width scales with its capacitor
xmhold1_n_n45 bank1_n45 band1 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold1_p_n45 bank1_n45 band1_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband2_n45 n45 bank2_n45 cap_cmim w=8.05u l=8.05u ; 4.6 units, evens the band steps
xmband2_n45 bank2_n45 band2_b vss vss sg13_lv_nmos w=24.3u l=0.13u as=8.262p ad=8.262p ps=49.28u pd=49.28u ; width scales with its capacitor
xmhold2_n_n45 bank2_n45 band2 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold2_p_n45 bank2_n45 band2_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband0_p90 p90 bank0_p90 cap_cmim w=3.77u l=3.77u ; 1 unit, about 21 fF
xmband0_p90 bank0_p90 band0_b vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; width scales with its capacitor
xmhold0_n_p90 bank0_p90 band0 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold0_p_p90 bank0_p90 band0_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband1_p90 p90 bank1_p90 cap_cmim w=5.51u l=5.51u ; 2.1 units, evens the band steps
xmband1_p90 bank1_p90 band1_b vss vss sg13_lv_nmos w=11.2u l=0.13u as=3.808p ad=3.808p ps=23.08u pd=23.08u ; width scales with its capacitor
xmhold1_n_p90 bank1_p90 band1 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold1_p_p90 bank1_p90 band1_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband2_p90 p90 bank2_p90 cap_cmim w=8.05u l=8.05u ; 4.6 units, evens the band steps
xmband2_p90 bank2_p90 band2_b vss vss sg13_lv_nmos w=24.3u l=0.13u as=8.262p ad=8.262p ps=49.28u pd=49.28u ; width scales with its capacitor
xmhold2_n_p90 bank2_p90 band2 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold2_p_p90 bank2_p90 band2_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband0_n90 n90 bank0_n90 cap_cmim w=3.77u l=3.77u ; 1 unit, about 21 fF
xmband0_n90 bank0_n90 band0_b vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; width scales with its capacitor
xmhold0_n_n90 bank0_n90 band0 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold0_p_n90 bank0_n90 band0_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband1_n90 n90 bank1_n90 cap_cmim w=5.51u l=5.51u ; 2.1 units, evens the band steps
xmband1_n90 bank1_n90 band1_b vss vss sg13_lv_nmos w=11.2u l=0.13u as=3.808p ad=3.808p ps=23.08u pd=23.08u ; width scales with its capacitor
xmhold1_n_n90 bank1_n90 band1 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold1_p_n90 bank1_n90 band1_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband2_n90 n90 bank2_n90 cap_cmim w=8.05u l=8.05u ; 4.6 units, evens the band steps
xmband2_n90 bank2_n90 band2_b vss vss sg13_lv_nmos w=24.3u l=0.13u as=8.262p ad=8.262p ps=49.28u pd=49.28u ; width scales with its capacitor
xmhold2_n_n90 bank2_n90 band2 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold2_p_n90 bank2_n90 band2_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband0_p135 p135 bank0_p135 cap_cmim w=3.77u l=3.77u ; 1 unit, about 21 fF
xmband0_p135 bank0_p135 band0_b vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; width scales with its capacitor
xmhold0_n_p135 bank0_p135 band0 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold0_p_p135 bank0_p135 band0_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband1_p135 p135 bank1_p135 cap_cmim w=5.51u l=5.51u ; 2.1 units, evens the band steps
xmband1_p135 bank1_p135 band1_b vss vss sg13_lv_nmos w=11.2u l=0.13u as=3.808p ad=3.808p ps=23.08u pd=23.08u ; width scales with its capacitor
xmhold1_n_p135 bank1_p135 band1 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold1_p_p135 bank1_p135 band1_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband2_p135 p135 bank2_p135 cap_cmim w=8.05u l=8.05u ; 4.6 units, evens the band steps
xmband2_p135 bank2_p135 band2_b vss vss sg13_lv_nmos w=24.3u l=0.13u as=8.262p ad=8.262p ps=49.28u pd=49.28u ; width scales with its capacitor
xmhold2_n_p135 bank2_p135 band2 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold2_p_p135 bank2_p135 band2_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband0_n135 n135 bank0_n135 cap_cmim w=3.77u l=3.77u ; 1 unit, about 21 fF
xmband0_n135 bank0_n135 band0_b vss vss sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u ; width scales with its capacitor
xmhold0_n_n135 bank0_n135 band0 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold0_p_n135 bank0_n135 band0_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband1_n135 n135 bank1_n135 cap_cmim w=5.51u l=5.51u ; 2.1 units, evens the band steps
xmband1_n135 bank1_n135 band1_b vss vss sg13_lv_nmos w=11.2u l=0.13u as=3.808p ad=3.808p ps=23.08u pd=23.08u ; width scales with its capacitor
xmhold1_n_n135 bank1_n135 band1 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold1_p_n135 bank1_n135 band1_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid
xcband2_n135 n135 bank2_n135 cap_cmim w=8.05u l=8.05u ; 4.6 units, evens the band steps
xmband2_n135 bank2_n135 band2_b vss vss sg13_lv_nmos w=24.3u l=0.13u as=8.262p ad=8.262p ps=49.28u pd=49.28u ; width scales with its capacitor
xmhold2_n_n135 bank2_n135 band2 plate_mid vss sg13_lv_nmos w=0.15u l=0.8u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest and long, weak enough to leave its capacitor out even with plate_mid pulled low
xmhold2_p_n135 bank2_n135 band2_b plate_mid vdd sg13_lv_pmos w=0.15u l=0.2u as=0.051p ad=0.051p ps=0.98u pd=0.98u ; narrowest, its length sets it as strong as the NMOS half so the plate centres on plate_mid

* plate bias
* Two diodes in the divider bias a source-follower pair in class AB, so plate_mid sits within about
* 20 mV of mid-supply on 10 to 35 uA and still sources the charge of every plate after a band change.
* While disabled the divider is open and plate_mid floats up toward vdd with no current.
xrplate_top vdd plate_gate_n vss rppd w=0.5u l=96u b=0 ; about 50 kohm, 1.5 to 5 uA through the divider
xmplate_diode_n plate_gate_n plate_gate_n plate_reference vss sg13_lv_nmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; long, so its follower copies it without a drain offset
xmplate_diode_p plate_gate_p plate_gate_p plate_reference vdd sg13_lv_pmos w=24u l=0.4u ng=6 as=4.08p ad=4.08p ps=30.54u pd=30.54u ; wide enough that its Vsg matches the NMOS Vgs, which centres the reference
xrplate_bottom plate_gate_p plate_return vss rppd w=0.5u l=96u b=0 ; about 50 kohm, matches the top
xmplate_enable plate_return en vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; opens the divider while disabled
xmplate_follow_n vdd plate_gate_n plate_mid vss sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 4x its diode, sources the plates' charge after a band change
xmplate_follow_p vss plate_gate_p plate_mid vdd sg13_lv_pmos w=96u l=0.4u ng=24 as=16.32p ad=16.32p ps=122.2u pd=122.2u ; 4x its diode, the same ratio as the NMOS side keeps the pair in class AB

* wire loads
xwire_p0 p0 vss cparasitic c=5f
xwire_n0 n0 vss cparasitic c=5f
xwire_p45 p45 vss cparasitic c=5f
xwire_n45 n45 vss cparasitic c=5f
xwire_p90 p90 vss cparasitic c=5f
xwire_n90 n90 vss cparasitic c=5f
xwire_p135 p135 vss cparasitic c=5f
xwire_n135 n135 vss cparasitic c=5f
xwire_pbias pbias vss cparasitic c=5f
xwire_nbias nbias vss cparasitic c=5f
xwire_ptune ptune vss cparasitic c=5f
xwire_ntune ntune vss cparasitic c=5f
xwire_plate_mid plate_mid vss cparasitic c=10f
xwire_stall stall vss cparasitic c=2f
xwire_kick kick vss cparasitic c=2f
xwire_park park vss cparasitic c=5f
xwire_run run vss cparasitic c=5f
.ends vco
