* Phase-frequency detector
.subckt pfd ref_in fb arm clear up upb dn dnb early late miss vdd vss

* buffer both inputs alike
xrefbuf1 ref_n ref_in vdd vss sg13g2_inv_1
xrefbuf2 ref_buf ref_n vdd vss sg13g2_inv_4
xfbbuf1 fb_n fb vdd vss sg13g2_inv_1
xfbbuf2 fb_buf fb_n vdd vss sg13g2_inv_4

* set on the clock edges
* While clear is high each flip-flop takes a low at its next edge, which ends a pulse held over a dropout
* without touching the reset path that sets the pulse width.
xtie high vdd vss sg13g2_tiehi
xclear set clear vdd vss sg13g2_inv_1
xupff up_q up_qn ref_buf set reset_b vdd vss sg13g2_dfrbp_1
xdnff dn_q dn_qn fb_buf set reset_b vdd vss sg13g2_dfrbp_1

* detect both set
xboth1 both_n up_q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load on the flip-flop outputs
xboth2 both_n dn_q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load on the flip-flop outputs
xboth3 both_n up_q both_s vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load on the flip-flop outputs
xboth4 both_s dn_q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; light load on the flip-flop outputs
xbothinvn both both_n vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; low output resistance beside the delay resistor
xbothinvp both both_n vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; low output resistance beside the delay resistor

* delay the reset
xresr both both_rc vss rppd w=0.5u l=19u b=0 ; sets the pulse width with the replica RC
xresc both_rc vss cap_cmim w=3.42u l=3.42u ; the RC difference, trimmed for the wire loads
xres1n reset_x both_rc vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wide and PMOS-heavy, so its delay on the slow ramp moves little with process and supply
xres1p reset_x both_rc vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; wide and PMOS-heavy, two fingers to halve the drain load
xres2n reset_p reset_x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; fans out to two drivers
xres2p reset_p reset_x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fans out to two drivers
xres3n reset_n reset_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives both gating stages
xres3p reset_n reset_p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives both gating stages
xres4n reset_b reset_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the reset inputs of both flip-flops
xres4p reset_b reset_p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the reset inputs of both flip-flops

* delay the up set edge
* The set edges pass a copy of the reset path whose RC node carries only the detector's gate and its wire.
* The output pulse is then the RC difference, because the gate delays cancel, and it stays within 150 to
* 250 ps where plain gate delay spreads too far.
xuprep1 up_r1 up_q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies the reset path
xuprep2 up_r1 high vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies the reset path
xuprep3 up_r1 up_q uprep_s vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies the reset path
xuprep4 uprep_s high vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies the reset path
xuprep5n up_r2 up_r1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copies the reset path
xuprep5p up_r2 up_r1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copies the reset path
xuprepr up_r2 up_r3 vss rppd w=0.5u l=19u b=0 ; loaded by the detector gate alone, which the reset RC also carries
xuprep6n up_r4 up_r3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same ramp detector as the reset path
xuprep6p up_r4 up_r3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; same ramp detector as the reset path
xuprep7n up_r5 up_r4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copies the reset path
xuprep7p up_r5 up_r4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies the reset path
xuprep8 up_qd vdd up_r5 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pass gate matches the reset driver delay
xuprep9 up_qd vss up_r5 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pass gate matches the reset driver delay

* delay the down set edge
xdnrep1 dn_r1 dn_q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies the reset path
xdnrep2 dn_r1 high vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies the reset path
xdnrep3 dn_r1 dn_q dnrep_s vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies the reset path
xdnrep4 dnrep_s high vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies the reset path
xdnrep5n dn_r2 dn_r1 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; copies the reset path
xdnrep5p dn_r2 dn_r1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; copies the reset path
xdnrepr dn_r2 dn_r3 vss rppd w=0.5u l=19u b=0 ; loaded by the detector gate alone, which the reset RC also carries
xdnrep6n dn_r4 dn_r3 vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; same ramp detector as the reset path
xdnrep6p dn_r4 dn_r3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; same ramp detector as the reset path
xdnrep7n dn_r5 dn_r4 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copies the reset path
xdnrep7p dn_r5 dn_r4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies the reset path
xdnrep8 dn_qd vdd dn_r5 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pass gate matches the reset driver delay
xdnrep9 dn_qd vss dn_r5 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weak pass gate matches the reset driver delay

* gate the up pulse
xupg1 up_gn up_qd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the output stage and one flip-flop input
xupg2 up_gn reset_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the output stage and one flip-flop input
xupg3 up_gn up_qd up_gs vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; stacked, fast falling edge
xupg4 up_gs reset_n vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; stacked, fast falling edge

* drive the up pair
xup1 up_tg vdd up_gn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pass gate in place of an inverter delay
xup2 up_tg vss up_gn vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u ; pass gate in place of an inverter delay
xup3 up up_tg vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives the pump switch
xup4 up up_tg vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the pump switch
xup5 up_inv up_gn vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u ; matches the pass gate delay
xup6 up_inv up_gn vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u ; matches the pass gate delay
xup7 upb up_inv vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives the pump switch
xup8 upb up_inv vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the pump switch

* gate the down pulse
xdng1 dn_gn dn_qd vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the output stage and one flip-flop input
xdng2 dn_gn reset_n vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the output stage and one flip-flop input
xdng3 dn_gn dn_qd dn_gs vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; stacked, fast falling edge
xdng4 dn_gs reset_n vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; stacked, fast falling edge

* drive the down pair
xdn1 dn_tg vdd dn_gn vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pass gate in place of an inverter delay
xdn2 dn_tg vss dn_gn vdd sg13_lv_pmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u ; pass gate in place of an inverter delay
xdn3 dn dn_tg vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives the pump switch
xdn4 dn dn_tg vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the pump switch
xdn5 dn_inv dn_gn vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.252p ad=0.252p ps=2.16u pd=2.16u ; matches the pass gate delay
xdn6 dn_inv dn_gn vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.381p ad=0.381p ps=2.92u pd=2.92u ; matches the pass gate delay
xdn7 dnb dn_inv vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; drives the pump switch
xdn8 dnb dn_inv vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the pump switch

* time the windows
* The feedback is high for as little as one oscillator period, shorter than the window, so each edge sets a
* latch that holds the ramp's drive until the detector has fired and the input has fallen. The ramp is then
* emptied at once, so the next window starts from zero whatever the duty cycle. The flag registers sample on
* the detector's falling edge.
xrefopen1 ref_open_a ref_buf vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the latch only starts the ramp
xrefopen2 ref_open_n ref_open ref_open_a vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the latch only starts the ramp
xrefopen3 ref_open_n ref_win ref_open_a vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the latch only starts the ramp
xrefopen4 ref_open_n ref_buf vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the latch only starts the ramp
xrefopen5 ref_open_n ref_open ref_open_s vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the latch only starts the ramp
xrefopen6 ref_open_s ref_win vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the latch only starts the ramp
xrefopen7 ref_open ref_open_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives only the resistor
xrefopen8 ref_open ref_open_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives only the resistor
xrefwinr ref_open ref_ramp vss rppd w=0.5u l=40.5u b=0 ; with xrefwinc, about 1 ns of window past the reset
xrefwinc ref_ramp vss cap_cmim w=7.3u l=7.3u ; the window's RC, well above the detector gate
xrefwinz ref_ramp ref_open_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; empties the ramp well before the next edge
xrefwinn ref_win ref_ramp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; PMOS-heavy like the reset detector, half its size
xrefwinp ref_win ref_ramp vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS-heavy like the reset detector, half its size
xfbopen1 fb_open_a fb_buf vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the reference window
xfbopen2 fb_open_n fb_open fb_open_a vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the reference window
xfbopen3 fb_open_n fb_win fb_open_a vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the reference window
xfbopen4 fb_open_n fb_buf vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the reference window
xfbopen5 fb_open_n fb_open fb_open_s vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the reference window
xfbopen6 fb_open_s fb_win vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the reference window
xfbopen7 fb_open fb_open_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the reference window
xfbopen8 fb_open fb_open_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the reference window
xfbwinr fb_open fb_ramp vss rppd w=0.5u l=40.5u b=0 ; matches the reference window
xfbwinc fb_ramp vss cap_cmim w=7.3u l=7.3u ; matches the reference window
xfbwinz fb_ramp fb_open_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the reference window
xfbwinn fb_win fb_ramp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the reference window
xfbwinp fb_win fb_ramp vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches the reference window

* sample the up pulse at the window's end
* Single-phase register on the falling window clock. Its nodes are dynamic, and early floats while the
* window clock is high, which is most of the cycle.
xearly1 early_x up_gn vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag
xearly2 early_x ref_win early_s1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag
xearly3 early_s1 up_gn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag
xearly4 early_y ref_win vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag
xearly5 early_y early_x early_s2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag
xearly6 early_s2 ref_win vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag
xearly7 early early_y vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag
xearly8 early early_y early_s3 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag
xearly9 early_s3 ref_win vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag

* sample the down pulse at the window's end
xlate1 late_x dn_gn vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate2 late_x fb_win late_s1 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate3 late_s1 dn_gn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate4 late_y fb_win vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate5 late_y late_x late_s2 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate6 late_s2 fb_win vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate7 late late_y vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate8 late late_y late_s3 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate9 late_s3 fb_win vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register

* flag a missing reference edge
* Single-phase register on the rising fb edge. It samples Q_N of the down flip-flop, which nothing else
* loads, so miss is high when the down flip-flop was still set.
xarmn arm_n arm vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow reset
xarmp arm_n arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow reset
xmiss1 miss_s1 dn_qn vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag
xmiss2 miss_x fb_buf miss_s1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum clock load
xmiss3 miss_x dn_qn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag
xmiss4 miss_y fb_buf vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum clock load
xmiss5 miss_y miss_x miss_s2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag
xmiss6 miss_s2 fb_buf vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum clock load
xmiss7 miss_s3 arm_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow reset
xmiss8 miss miss_y miss_s3 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag
xmiss9 miss miss_y miss_s4 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag
xmiss10 miss_s4 fb_buf vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum clock load
xmiss11 miss arm_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow reset

* load ref_buf like fb_buf
xrefload1 vss ref_buf vss vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copies xmiss2
xrefload2 vdd ref_buf vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copies xmiss4
xrefload3 vss ref_buf vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copies xmiss6
xrefload4 vss ref_buf vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copies xmiss10

* wire loads
* Floorplan of about 45 by 25 um: the up row (reference buffer, up flip-flop, replica, gate with the early
* register beside it, drivers) above a middle row (tie, clear inverter, both-set detector, reset RC and
* inverters, window latches and RCs, miss register) above the mirrored down row. The drivers face the pump
* and the flag lines run to the logic, which has no netlist, so its lines to and from the PFD are loaded here.
xwire_ref_buf ref_buf vss cparasitic c=2.4f ; 12 um at 0.2 fF/um, input buffer to the up flip-flop, the window latch and the clock load
xwire_fb_buf fb_buf vss cparasitic c=2.4f ; 12 um at 0.2 fF/um, input buffer to the down flip-flop, the window latch and the miss register
xwire_set set vss cparasitic c=3.2f ; 16 um at 0.2 fF/um, clear inverter in the middle row to both flip-flops
xwire_high high vss cparasitic c=4f ; 20 um at 0.2 fF/um, tie cell to the four replica gates in both rows
xwire_up_q up_q vss cparasitic c=2f ; 10 um at 0.2 fF/um, to the both-set detector and the up replica
xwire_dn_q dn_q vss cparasitic c=2f ; 10 um at 0.2 fF/um, to the both-set detector and the down replica
xwire_dn_qn dn_qn vss cparasitic c=1.6f ; 8 um at 0.2 fF/um, to the miss register
xwire_both_n both_n vss cparasitic c=1f ; 5 um at 0.2 fF/um
xwire_both both vss cparasitic c=1f ; 5 um at 0.2 fF/um
xwire_both_rc both_rc vss cparasitic c=1.2f ; 6 um at 0.2 fF/um, resistor end to the capacitor and the detector
xwire_reset_x reset_x vss cparasitic c=1f ; 5 um at 0.2 fF/um
xwire_reset_p reset_p vss cparasitic c=1f ; 5 um at 0.2 fF/um
xwire_reset_n reset_n vss cparasitic c=3.6f ; 18 um at 0.2 fF/um, to the gates in both rows
xwire_reset_b reset_b vss cparasitic c=3.6f ; 18 um at 0.2 fF/um, to the reset pins of both flip-flops
xwire_up_r1 up_r1 vss cparasitic c=1f ; 5 um at 0.2 fF/um, copies both_n
xwire_up_r2 up_r2 vss cparasitic c=1f ; 5 um at 0.2 fF/um, copies both
xwire_up_r3 up_r3 vss cparasitic c=0.8f ; 4 um at 0.2 fF/um, resistor end to the detector
xwire_up_r4 up_r4 vss cparasitic c=1f ; 5 um at 0.2 fF/um, copies reset_x
xwire_up_r5 up_r5 vss cparasitic c=1f ; 5 um at 0.2 fF/um, copies reset_p
xwire_up_qd up_qd vss cparasitic c=0.4f ; 2 um at 0.2 fF/um, pass gate beside the gate
xwire_dn_r1 dn_r1 vss cparasitic c=1f ; 5 um at 0.2 fF/um, copies both_n
xwire_dn_r2 dn_r2 vss cparasitic c=1f ; 5 um at 0.2 fF/um, copies both
xwire_dn_r3 dn_r3 vss cparasitic c=0.8f ; 4 um at 0.2 fF/um, resistor end to the detector
xwire_dn_r4 dn_r4 vss cparasitic c=1f ; 5 um at 0.2 fF/um, copies reset_x
xwire_dn_r5 dn_r5 vss cparasitic c=1f ; 5 um at 0.2 fF/um, copies reset_p
xwire_dn_qd dn_qd vss cparasitic c=0.4f ; 2 um at 0.2 fF/um, pass gate beside the gate
xwire_up_gn up_gn vss cparasitic c=0.8f ; 4 um at 0.2 fF/um, to the up drivers and the early register beside them
xwire_dn_gn dn_gn vss cparasitic c=0.8f ; 4 um at 0.2 fF/um, to the down drivers and the late register beside them
xwire_up_tg up_tg vss cparasitic c=0.4f ; 2 um at 0.2 fF/um
xwire_up_inv up_inv vss cparasitic c=0.4f ; 2 um at 0.2 fF/um
xwire_dn_tg dn_tg vss cparasitic c=0.4f ; 2 um at 0.2 fF/um
xwire_dn_inv dn_inv vss cparasitic c=0.4f ; 2 um at 0.2 fF/um
xwire_up up vss cparasitic c=4f ; 20 um at 0.2 fF/um, to the pump
xwire_upb upb vss cparasitic c=4f ; 20 um at 0.2 fF/um, to the pump
xwire_dn dn vss cparasitic c=4f ; 20 um at 0.2 fF/um, to the pump
xwire_dnb dnb vss cparasitic c=4f ; 20 um at 0.2 fF/um, to the pump
xwire_ref_open ref_open vss cparasitic c=0.8f ; 4 um at 0.2 fF/um
xwire_fb_open fb_open vss cparasitic c=0.8f ; 4 um at 0.2 fF/um
xwire_ref_ramp ref_ramp vss cparasitic c=1.2f ; 6 um at 0.2 fF/um, resistor end to the capacitor and the detector
xwire_fb_ramp fb_ramp vss cparasitic c=1.2f ; 6 um at 0.2 fF/um, resistor end to the capacitor and the detector
xwire_ref_win ref_win vss cparasitic c=1.2f ; 6 um at 0.2 fF/um, to the early register and back to the latch
xwire_fb_win fb_win vss cparasitic c=1.2f ; 6 um at 0.2 fF/um, to the late register and back to the latch
xwire_early early vss cparasitic c=16f ; 80 um at 0.2 fF/um, to the logic
xwire_late late vss cparasitic c=16f ; 80 um at 0.2 fF/um, to the logic
xwire_miss miss vss cparasitic c=16f ; 80 um at 0.2 fF/um, to the logic
xwire_arm arm vss cparasitic c=16f ; 80 um at 0.2 fF/um, from the logic
xwire_clear clear vss cparasitic c=16f ; 80 um at 0.2 fF/um, from the logic

.ends
