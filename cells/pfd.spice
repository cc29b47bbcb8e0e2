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
* The pulse must outlast the pump's switching so that the charge per cycle near lock follows the DC current.
* It is sized at ss, 1.14 V, -40 C with bcs passives, where it is shortest, and stays under 1.2 ns at the
* slow-passive ends. The PMOS gate, in inversion over the ramp, follows rppd alone and narrows that spread.
xresc both_rc vss cap_cmim w=6u l=6u ; about 580 ps at the shortest crossing, where the pump's slope is within 7% of its DC current
xresg vdd both_rc vdd vdd sg13_lv_pmos w=1.5u l=0.75u as=0.51p ad=0.51p ps=3.68u pd=3.68u ; the part that follows rppd alone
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
* The output pulse is then the RC difference, because the gate delays cancel, and it follows the passives
* where plain gate delay would follow the process.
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
* emptied at once. The latch holds on the detector's output delayed by two inverters, which are also the
* register's clock, so that the window's end is a low pulse of several gate delays even when the input
* has long fallen.
xrefopen1 ref_open_a ref_buf vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the latch only starts the ramp
xrefopen2 ref_open_n ref_open ref_open_a vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the latch only starts the ramp
xrefopen3 ref_open_n ref_ck ref_open_a vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the latch only starts the ramp
xrefopen4 ref_open_n ref_buf vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the latch only starts the ramp
xrefopen5 ref_open_n ref_open ref_open_s vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the latch only starts the ramp
xrefopen6 ref_open_s ref_ck vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the latch only starts the ramp
xrefopen7 ref_open ref_open_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives only the resistor
xrefopen8 ref_open ref_open_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives only the resistor
xrefwinr ref_open ref_ramp vss rppd w=0.5u l=52u b=0 ; with xrefwinc, the reset's RC plus about 1 ns, so the window ends about 1 ns past the reset
xrefwinc ref_ramp vss cap_cmim w=7.3u l=7.3u ; the window's RC, well above the detector gate
xrefwinz ref_ramp ref_open_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; empties the ramp well before the next edge
xrefwinn ref_win ref_ramp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; PMOS-heavy like the reset detector, half its size
xrefwinp ref_win ref_ramp vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; PMOS-heavy like the reset detector, half its size
xrefckn1 ref_ck_n ref_win vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, clock of one register
xrefckn2 ref_ck_n ref_win vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS for a balanced clock
xrefck1 ref_ck ref_ck_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, clock of one register and the latch's hold
xrefck2 ref_ck ref_ck_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS, also holds the latch
xfbopen1 fb_open_a fb_buf vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the reference window
xfbopen2 fb_open_n fb_open fb_open_a vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the reference window
xfbopen3 fb_open_n fb_ck fb_open_a vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the reference window
xfbopen4 fb_open_n fb_buf vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the reference window
xfbopen5 fb_open_n fb_open fb_open_s vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the reference window
xfbopen6 fb_open_s fb_ck vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the reference window
xfbopen7 fb_open fb_open_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the reference window
xfbopen8 fb_open fb_open_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the reference window
xfbwinr fb_open fb_ramp vss rppd w=0.5u l=52u b=0 ; matches the reference window
xfbwinc fb_ramp vss cap_cmim w=7.3u l=7.3u ; matches the reference window
xfbwinz fb_ramp fb_open_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the reference window
xfbwinn fb_win fb_ramp vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the reference window
xfbwinp fb_win fb_ramp vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u ; matches the reference window
xfbckn1 fb_ck_n fb_win vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the reference window
xfbckn2 fb_ck_n fb_win vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the reference window
xfbck1 fb_ck fb_ck_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches the reference window
xfbck2 fb_ck fb_ck_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the reference window

* sample the up pulse at the window's end
* Static master-slave register on the falling window clock, so the flag holds through a reference dropout
* whichever level the clock stops at.
xearly1 up_gn ref_ck early_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the register only has to be static
xearly2 up_gn ref_ck_n early_m vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the register only has to be static
xearly3 early_mb early_m vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the register only has to be static
xearly4 early_mb early_m vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the register only has to be static
xearly5 early_m ref_ck early_mk1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the master while the slave is open
xearly6 early_mk1 early_mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the master while the slave is open
xearly7 early_m ref_ck_n early_mk2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the master while the slave is open
xearly8 early_mk2 early_mb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the master while the slave is open
xearly9 early_mb ref_ck_n early_s vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the register only has to be static
xearly10 early_mb ref_ck early_s vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the register only has to be static
xearly11 early_q early_s vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the register only has to be static
xearly12 early_q early_s vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, the register only has to be static
xearly13 early_s ref_ck_n early_sk1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the slave while the master is open
xearly14 early_sk1 early_q vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the slave while the master is open
xearly15 early_s ref_ck early_sk2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the slave while the master is open
xearly16 early_sk2 early_q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the slave while the master is open
xearly17 early early_q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the line to the logic
xearly18 early early_q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the line to the logic

* sample the down pulse at the window's end
xlate1 dn_gn fb_ck late_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate2 dn_gn fb_ck_n late_m vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate3 late_mb late_m vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate4 late_mb late_m vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate5 late_m fb_ck late_mk1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate6 late_mk1 late_mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate7 late_m fb_ck_n late_mk2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate8 late_mk2 late_mb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate9 late_mb fb_ck_n late_s vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate10 late_mb fb_ck late_s vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate11 late_q late_s vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate12 late_q late_s vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate13 late_s fb_ck_n late_sk1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate14 late_sk1 late_q vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate15 late_s fb_ck late_sk2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate16 late_sk2 late_q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate17 late late_q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as the early register
xlate18 late late_q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; as the early register

* flag a missing reference edge
* Static master-slave register on the rising fb edge, cleared while arm is low. It samples Q_N of the down
* flip-flop, so miss is high when the down flip-flop was still set. The clock passes two inverters so that
* fb_buf carries one small gate pair, which ref_buf copies.
xmissckn1 miss_ck_n fb_buf vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum clock load
xmissckn2 miss_ck_n fb_buf vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS, small clock load
xmissck1 miss_ck miss_ck_n vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, clock of one register
xmissck2 miss_ck miss_ck_n vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the NMOS, clock of one register
xmiss1 dn_qn miss_ck_n miss_m vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag
xmiss2 dn_qn miss_ck miss_m vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag
xmiss3 miss_mb miss_m vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag
xmiss4 miss_mb miss_m vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag
xmiss5 miss_m miss_ck_n miss_mk1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the master while the slave is open
xmiss6 miss_mk1 miss_mb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the master while the slave is open
xmiss7 miss_m miss_ck miss_mk2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the master while the slave is open
xmiss8 miss_mk2 miss_mb vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the master while the slave is open
xmiss9 miss_mb miss_ck miss_s vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag
xmiss10 miss_mb miss_ck_n miss_s vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag
xmiss11 miss_q miss_s vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag
xmiss12 miss_q arm vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow clear
xmiss13 miss_q miss_s miss_qs vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow flag
xmiss14 miss_qs arm vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum, slow clear
xmiss15 miss_s miss_ck miss_sk1 vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the slave while the master is open
xmiss16 miss_sk1 miss_q vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the slave while the master is open
xmiss17 miss_s miss_ck_n miss_sk2 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the slave while the master is open
xmiss18 miss_sk2 miss_q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds the slave while the master is open
xmiss19 miss miss_q vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; drives the line to the logic
xmiss20 miss miss_q vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives the line to the logic

* load up_qn like dn_qn
* The flip-flop's Q comes a few picoseconds later when its Q_N is lighter, so up_qn carries a copy of the
* miss register's input.
xupqnload1 up_qn vss up_qn_load vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copies xmiss1
xupqnload2 up_qn vdd up_qn_load vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copies xmiss2

* load ref_buf like fb_buf
xrefload1 ref_load ref_buf vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; copies xmissckn1
xrefload2 ref_load ref_buf vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; copies xmissckn2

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
xwire_up_qn up_qn vss cparasitic c=1.6f ; 8 um at 0.2 fF/um, copies the line to the miss register
xwire_miss_ck miss_ck vss cparasitic c=0.8f ; 4 um at 0.2 fF/um, within the miss register
xwire_miss_ck_n miss_ck_n vss cparasitic c=0.8f ; 4 um at 0.2 fF/um, within the miss register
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
xwire_ref_win ref_win vss cparasitic c=0.4f ; 2 um at 0.2 fF/um, detector to the clock inverter
xwire_ref_ck ref_ck vss cparasitic c=1.2f ; 6 um at 0.2 fF/um, to the early register and back to the latch
xwire_ref_ck_n ref_ck_n vss cparasitic c=0.8f ; 4 um at 0.2 fF/um, to the early register
xwire_fb_win fb_win vss cparasitic c=0.4f ; 2 um at 0.2 fF/um, detector to the clock inverter
xwire_fb_ck fb_ck vss cparasitic c=1.2f ; 6 um at 0.2 fF/um, to the late register and back to the latch
xwire_fb_ck_n fb_ck_n vss cparasitic c=0.8f ; 4 um at 0.2 fF/um, to the late register
xwire_early early vss cparasitic c=16f ; 80 um at 0.2 fF/um, to the logic
xwire_late late vss cparasitic c=16f ; 80 um at 0.2 fF/um, to the logic
xwire_miss miss vss cparasitic c=16f ; 80 um at 0.2 fF/um, to the logic
xwire_arm arm vss cparasitic c=16f ; 80 um at 0.2 fF/um, from the logic
xwire_clear clear vss cparasitic c=16f ; 80 um at 0.2 fF/um, from the logic

.ends
