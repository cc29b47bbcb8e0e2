* Ring, buffers and divider on transistors, band from the logic, N = 9
alogicband [d_band2 d_band1 d_band0] [l_band2 l_band1 l_band0] logic_out
xband2 band2 l_band2 vdd 0 sg13g2_buf_2
xband1 band1 l_band1 vdd 0 sg13g2_buf_2
xband0 band0 l_band0 vdd 0 sg13g2_buf_2
xvco vtune band2 band1 band0 en p0 p45 p90 p135 n0 n45 n90 n135 ibias_vco vdd 0 vco
xbuffer_p0 p0 clk_i_p vdd 0 qbuf
xbuffer_p90 p90 clk_q_p vdd 0 qbuf
xbuffer_n0 n0 clk_i_n vdd 0 qbuf
xbuffer_n90 n90 clk_q_n vdd 0 qbuf
xbuffer_p45 p45 clk_div vdd 0 qbuf
xbuffer_p135 p135 ckosc vdd 0 qbuf
xbuffer_n45 n45 dummy_n45 vdd 0 qbuf
xbuffer_n135 n135 dummy_n135 vdd 0 qbuf
clane_i_p clk_i_p 0 40f
clane_q_p clk_q_p 0 40f
clane_i_n clk_i_n 0 40f
clane_q_n clk_q_n 0 40f
cdummy_n45 dummy_n45 0 40f
cdummy_n135 dummy_n135 0 40f
cckosc ckosc 0 10f
vratio_high ratio_high 0 {vdd}
vratio_low ratio_low 0 0
xratio_high ratio_one ratio_high vdd 0 sg13g2_buf_2
xratio_low ratio_zero ratio_low vdd 0 sg13g2_buf_2
xdiv clk_div ratio_zero ratio_zero ratio_one ratio_zero fb vdd 0 div
