* The controller as its RTL, cosimulated through d_cosim (Verilator build of rtl/controller.sv by make).
* Bridges: inputs read at dvdd/2. The outputs that drive the analog blocks go through kit buffers,
* which give the real levels and edges; the code outputs and cmp_en (which drives the clock gate's
* GATE input in the core, as a flop's output would) are the bridge's.
.subckt controller dvdd dvss clk rst_n run cmp ready up dn rst pre code0 code1 code2 code3 code4 code5
+ code6 code7 valid ovr cmp_en
ain [clk rst_n run cmp ready] [dclk drst_n drun dcmp dready] bridge_in
aip [dclk drst_n drun dcmp dready] [dup ddn drst dpre dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6
+ dcode7 dvalid dovr dcmp_en] null controller_model
aout [dup ddn drst dpre dcode0 dcode1 dcode2 dcode3 dcode4 dcode5 dcode6 dcode7 dvalid dovr dcmp_en]
+ [up_raw dn_raw rst_raw pre_raw code0 code1 code2 code3 code4 code5 code6 code7 valid ovr cmp_en]
+ bridge_out
.model bridge_in adc_bridge (in_low={dvdd/2} in_high={dvdd/2} rise_delay=10p fall_delay=10p)
.model bridge_out dac_bridge (out_low=0 out_high={dvdd} t_rise=100p t_fall=100p)
.model controller_model d_cosim simulation="$ROOT/build/cosim/controller_cosim.so" delay=100p

* INPUT STAGE: each input reaches the synthesised controller through one kit gate, whose input loads
* it as the netlist will (the bridges themselves draw no current): the clock tree's root buffer on clk,
* one gate on each of the others
xinclk clk_in_b clk dvdd dvss sg13g2_buf_4
xinrst rst_in_b rst_n dvdd dvss sg13g2_inv_1
xinrun run_in_b run dvdd dvss sg13g2_inv_1
xincmp cmp_in_b cmp dvdd dvss sg13g2_inv_1
xinready ready_in_b ready dvdd dvss sg13g2_inv_1
* What those gates drive in the synthesised netlist (yosys on rtl/controller.sv with the kit's typical
* Liberty: 49 sg13g2_dfrbpq_1 in 3,520 um2): the clock root drives the 49 flops' CLK pins, 49 x 2.77 fF
* = 136 fF, and about 55 fF of tree wire; each other input reaches two or three gate inputs (2.9 fF
* each) over about 7 fF of wire. Left unloaded, these outputs were the only nodes switching at every
* clock edge with nothing but their own drains on them (doc/design-notes.md).
xl_clk clk_in_b dvss cparasitic c=190f
xl_rst rst_in_b dvss cparasitic c=15f
xl_run run_in_b dvss cparasitic c=15f
xl_cmp cmp_in_b dvss cparasitic c=15f
xl_ready ready_in_b dvss cparasitic c=15f

* OUTPUT BUFFERS
xbup up up_raw dvdd dvss sg13g2_buf_1
xbdn dn dn_raw dvdd dvss sg13g2_buf_1
xbrst rst rst_raw dvdd dvss sg13g2_buf_1
xbpre pre pre_raw dvdd dvss sg13g2_buf_1
.ends controller
