* The controller as its RTL, cosimulated through d_cosim (Verilator build of rtl/controller.sv by make).
* Bridges: inputs read at dvdd/2. The outputs that drive the analog blocks go through kit buffers,
* which give the real levels and edges; the code outputs are the bridge's.
.subckt controller dvdd dvss clk rst_n run cmp ready up dn rst pre code0 code1 code2 code3 code4 code5
+ code6 code7 valid ovr
ain [clk rst_n run cmp ready] [dclk drst_n drun dcmp dready] bridge_in
aip [dclk drst_n drun dcmp dready] [dup ddn drst dpre dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6
+ dcode7 dvalid dovr] null controller_model
aout [dup ddn drst dpre dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dvalid dovr]
+ [up_raw dn_raw rst_raw pre_raw code0 code1 code2 code3 code4 code5 code6 code7 valid ovr] bridge_out
.model bridge_in adc_bridge (in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge (out_low=0 out_high={dvdd} t_rise=100p t_fall=100p)
.model controller_model d_cosim simulation="$ROOT/build/cosim/controller_cosim.so" delay=100p

* OUTPUT BUFFERS
xbup up up_raw dvdd dvss sg13g2_buf_1
xbdn dn dn_raw dvdd dvss sg13g2_buf_1
xbrst rst rst_raw dvdd dvss sg13g2_buf_1
xbpre pre pre_raw dvdd dvss sg13g2_buf_1
.ends controller
