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
xoutbuf fb mod0 vdd vss sg13g2_buf_2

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

.ends
