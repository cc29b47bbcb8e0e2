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
xresc both_rc vss cap_cmim w=3.55u l=3.55u ; the whole RC difference, since the replica nodes carry no capacitor
xres1n reset_x both_rc vss vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; wide and PMOS-heavy, so its delay on the slow ramp moves little with process and supply
xres1p reset_x both_rc vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u ; wide and PMOS-heavy, two fingers to halve the drain load
xres2n reset_p reset_x vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; fans out to two drivers
xres2p reset_p reset_x vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fans out to two drivers
xres3n reset_n reset_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives both gating stages
xres3p reset_n reset_p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives both gating stages
xres4n reset_b reset_p vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the reset inputs of both flip-flops
xres4p reset_b reset_p vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives the reset inputs of both flip-flops

* delay the up set edge
* The set edges pass a copy of the reset path whose RC node carries only the detector's gate. The output pulse
* is then the RC difference, because the gate delays cancel, and it stays within 150 to 250 ps where plain gate
* delay spreads too far.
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

* delay the window clocks
xrefdly1 ref_dly1 ref_buf vdd vss sg13g2_dlygate4sd3_1
xrefdly2 ref_dly2 ref_dly1 vdd vss sg13g2_dlygate4sd3_1
xrefdly3 ref_dly3 ref_dly2 vdd vss sg13g2_dlygate4sd3_1
xrefdly4 ref_dly4 ref_dly3 vdd vss sg13g2_dlygate4sd3_1
xrefdly5 ref_dly5 ref_dly4 vdd vss sg13g2_dlygate4sd3_1
xrefdly6 ref_dly6 ref_dly5 vdd vss sg13g2_dlygate4sd2_1
xrefdly7 ref_dly ref_dly6 vdd vss sg13g2_buf_1 ; makes up for the set path's longer latency
xfbdly1 fb_dly1 fb_buf vdd vss sg13g2_dlygate4sd3_1
xfbdly2 fb_dly2 fb_dly1 vdd vss sg13g2_dlygate4sd3_1
xfbdly3 fb_dly3 fb_dly2 vdd vss sg13g2_dlygate4sd3_1
xfbdly4 fb_dly4 fb_dly3 vdd vss sg13g2_dlygate4sd3_1
xfbdly5 fb_dly5 fb_dly4 vdd vss sg13g2_dlygate4sd3_1
xfbdly6 fb_dly6 fb_dly5 vdd vss sg13g2_dlygate4sd2_1
xfbdly7 fb_dly fb_dly6 vdd vss sg13g2_buf_1 ; makes up for the set path's longer latency

* sample the window
* The window flip-flops take the active-low gated pulses, so early and late come from Q_N.
xearlyff early_n early ref_dly up_gn high vdd vss sg13g2_dfrbp_1
xlateff late_n late fb_dly dn_gn high vdd vss sg13g2_dfrbp_1

* flag a missing reference edge
xmissff miss miss_n fb_buf dn_q arm vdd vss sg13g2_dfrbp_1
* load ref_buf like fb_buf
xdummyff dummy dummy_n ref_buf up_q vss vdd vss sg13g2_dfrbp_1

.ends
