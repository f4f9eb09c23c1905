* The channel on the bench: logic inputs through kit buffers, the core, the sensor on a supply of
* its own (sens), and a replica reference that gives Iref. A deck gives the supplies avdd, dvdd and
* sens, the parameter trim_code and the node gate.

* CLOCK AND LOGIC INPUTS
* 4 MHz with 2 ns edges from the tester through 100 ohm into the clk pin, which the core loads with
* the clock gate, the controller's root clock buffer and 20 fF of wire. A kit buffer here had its
* inner node go NaN at clock edges in runs that stopped (doc/design-notes.md).
vclk clk_src 0 pulse(0 {dvdd} 0.2u 2n 2n 123n 250n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 3u 0 3.002u {dvdd})
xbuf_rst rst_n rst_src dvdd 0 sg13g2_buf_1
xbuf_run run dvdd dvdd 0 sg13g2_buf_1
* trim code from the parameter trim_code, bit k high at dvdd
.param trim_b0={trim_code - 2*floor(trim_code/2)}
.param trim_b1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_b2={floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_b3={floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_b4={floor(trim_code/16) - 2*floor(trim_code/32)}
btrim0 trim0_src 0 v={trim_b0}*v(dvdd)
btrim1 trim1_src 0 v={trim_b1}*v(dvdd)
btrim2 trim2_src 0 v={trim_b2}*v(dvdd)
btrim3 trim3_src 0 v={trim_b3}*v(dvdd)
btrim4 trim4_src 0 v={trim_b4}*v(dvdd)
xbuf_t0 trim0 trim0_src dvdd 0 sg13g2_buf_1
xbuf_t1 trim1 trim1_src dvdd 0 sg13g2_buf_1
xbuf_t2 trim2 trim2_src dvdd 0 sg13g2_buf_1
xbuf_t3 trim3 trim3_src dvdd 0 sg13g2_buf_1
xbuf_t4 trim4 trim4_src dvdd 0 sg13g2_buf_1

* REFERENCE VOLTAGE through 1 kohm
vvref vref_src 0 pwl(0 0 2u 0.5)
rvref vref_src vref 1k

* CORE
xcore avdd 0 dvdd 0 clk rst_n run iin vref trim0 trim1 trim2 trim3 trim4
+ code0 code1 code2 code3 code4 code5 code6 code7 valid ovr felsic_ion_core

* SENSOR, its current measured at the pin
xsensor sensor_d gate sens isfet
viin sensor_d iin 0

* REPLICA REFERENCE on a supply of its own, its sink held at sum, for Iref
vavdd_replica avdd_replica 0 pwl(0 0 2u {vdd})
xreplica avdd_replica 0 dvdd vref trim0 trim1 trim2 trim3 trim4 rep_sink rep_ib rep_gate rep_gate reference
irep_ib rep_ib 0 1u
erep rep_sink 0 xcore.sum 0 1
