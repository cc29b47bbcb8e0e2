* Feedback divider
.subckt div clk p2 p1 p0 ext fb vdd vss

* invert the range extension
xextinv ext_n ext vdd vss sg13g2_inv_1

* divide at the input rate
xcell0 clk mod1 p0 clk1 mod0 mod0_n vdd vss div_cell

* divide again, acting as the last cell when ext is high
xcell1 clk1 mod_in1 p1 clk2 mod1 mod1_n vdd vss div_cell
xextor mod_in1 mod2_n ext_n vdd vss div_nand2

* divide last, bypassed when ext is high
xcell2 clk2 vdd p2 clk3 mod2 mod2_n vdd vss div_cell
xload clk3 vss cparasitic c=2f ; stands in for a next cell

* buffer the output pulse
xoutbuf fb mod0 vdd vss sg13g2_buf_8 ; drives the 300 um fb line with a 74 ps edge at ss, near the reference's at the PFD

* wire loads
* The divider sits under the ring's lower left corner beside the buffer that clocks it, its cells in a row at
* a 22 um pitch, and fb runs under the filter to the PFD with a branch down to the logic's clock root. Lengths
* are from that floorplan at 0.2 fF/um, Metal1 inside a cell and Metal2 or Metal3 between cells. The run of
* clk from the buffer is the buffer's load.
xwire_clk clk vss cparasitic c=4f ; 20 um at 0.2 fF/um, over cell 0's three flip-flops
xwire_clk1 clk1 vss cparasitic c=6f ; 30 um at 0.2 fF/um, cell 0's clock inverter over cell 1's flip-flops
xwire_clk2 clk2 vss cparasitic c=6f ; 30 um at 0.2 fF/um
xwire_mod0 mod0 vss cparasitic c=4f ; 20 um at 0.2 fF/um, cell 0 to the output buffer
xwire_mod1 mod1 vss cparasitic c=5f ; 25 um at 0.2 fF/um, cell 1 back to cell 0
xwire_mod_in1 mod_in1 vss cparasitic c=4f ; 20 um at 0.2 fF/um, range NAND to cell 1
xwire_mod2_n mod2_n vss cparasitic c=5f ; 25 um at 0.2 fF/um, cell 2 back to the range NAND
xwire_ext_n ext_n vss cparasitic c=2f ; 10 um at 0.2 fF/um
xwire_p0 p0 vss cparasitic c=6f ; 30 um at 0.2 fF/um, from the logic
xwire_p1 p1 vss cparasitic c=6f ; 30 um at 0.2 fF/um
xwire_p2 p2 vss cparasitic c=6f ; 30 um at 0.2 fF/um
xwire_ext ext vss cparasitic c=6f ; 30 um at 0.2 fF/um
xwire_fb fb vss cparasitic c=60f ; 300 um at 0.2 fF/um, to the PFD and the logic

.ends

* TSPC flip-flop, rising edge, q is the complement of d
.subckt div_tspc d clk q vdd vss
xm1 s1 d vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked pull-up, twice the nmos
xm2 x clk s1 vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked pull-up, twice the nmos
xm3 x d vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum useful width
xm4 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; precharge within half a 1.6 GHz cycle at ss
xm5 y x s2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fast evaluate keeps the output glitch short
xm6 s2 clk vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; fast evaluate keeps the output glitch short
xm7 q y vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives one inverter
xm8 q clk s3 vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weaker than the evaluate stack
xm9 s3 y vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; weaker than the evaluate stack
.ends

* Two-input NAND
.subckt div_nand2 y a b vdd vss
xm1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the stacked nmos
xm2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the stacked nmos
xm3 y a s1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked, twice the inverter nmos
xm4 s1 b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; stacked, twice the inverter nmos
.ends

* Three-input NAND
.subckt div_nand3 y a b c vdd vss
xm1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the stacked nmos
xm2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the stacked nmos
xm3 y c vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; matches the stacked nmos
xm4 y a s1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=4.02u pd=4.02u ; stack of three
xm5 s1 b s2 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=4.02u pd=4.02u ; stack of three
xm6 s2 c vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=4.02u pd=4.02u ; stack of three
.ends

* Inverter
.subckt div_inv y a vdd vss
xm1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; twice the nmos for equal edges
xm2 y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small load on the dynamic node
.ends

* Clock inverter
.subckt div_clkinv y a vdd vss
xm1 y a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; drives twelve clock gates of the next cell
xm2 y a vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u ; drives twelve clock gates of the next cell
.ends

* Two-input NOR
.subckt div_nor2 y a b vdd vss
xm1 s1 a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stacked, four times the nmos
xm2 y b s1 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u ; stacked, four times the nmos
xm3 y a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum useful width
xm4 y b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u ; minimum useful width
.ends

* Divide-by-2/3 cell
* The cell samples mod_in when it leaves its second state, two input periods after the next cell was clocked,
* so the ripple through the chain has two periods to settle at 1.6 GHz. It swallows a period when p is high.
.subckt div_cell clk mod_in p out mod mod_n vdd vss

* compute the next state
xswallow swallow_n state_r_n mod_in p vdd vss div_nand3
xnextq next_q_n state_q_n swallow_n vdd vss div_nand2
xnextr next_r state_q swallow_n vdd vss div_nor2
xnextf next_f_n state_q_n state_r_n mod_in vdd vss div_nand3

* store the state
xffq next_q_n clk state_q vdd vss div_tspc
xffr next_r clk state_r_n vdd vss div_tspc
xfff next_f_n clk state_f vdd vss div_tspc

* buffer the state
xbufq state_q_n state_q vdd vss div_inv
xbufclk out state_q_n vdd vss div_clkinv
xbuff1 mod_n state_f vdd vss div_inv
xbuff2 mod mod_n vdd vss div_inv

* wire loads, Metal1 between the cell's gates
xwire_swallow_n swallow_n vss cparasitic c=1.6f ; 8 um at 0.2 fF/um
xwire_next_q_n next_q_n vss cparasitic c=1.6f ; 8 um at 0.2 fF/um
xwire_next_r next_r vss cparasitic c=1.6f ; 8 um at 0.2 fF/um
xwire_next_f_n next_f_n vss cparasitic c=1.6f ; 8 um at 0.2 fF/um
xwire_state_q state_q vss cparasitic c=1.6f ; 8 um at 0.2 fF/um
xwire_state_q_n state_q_n vss cparasitic c=1.6f ; 8 um at 0.2 fF/um
xwire_state_r_n state_r_n vss cparasitic c=1.6f ; 8 um at 0.2 fF/um
xwire_state_f state_f vss cparasitic c=1.6f ; 8 um at 0.2 fF/um
xwire_mod_n mod_n vss cparasitic c=1.6f ; 8 um at 0.2 fF/um

.ends
