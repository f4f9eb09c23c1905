* The channel on the bench: logic inputs from the tester's sources, the core and the sensor on a
* supply of its own (sens). A deck gives the supplies avdd, dvdd and sens, the parameters trim_code
* and clk_start and the node gate, and reads Iref from the core's own reference (IREF below).

* SIMULATOR OPTIONS of the whole-channel decks, beside the configuration's method=trap xtrtol=7: KLU,
* the sparse solver, took a third off the matrix factor and solve time of the convert bench's 90% deck
* at tt and moved no fractional code by more than 0.001 LSB (doc/design-notes.md, release 0.4, CPU).
.options klu

* CLOCK AND LOGIC INPUTS
* 4 MHz with 2 ns edges from the tester through 100 ohm into the clk pin, which the core loads with
* the clock gate, the controller's root clock buffer and 20 fF of wire. A kit buffer here had its
* inner node go NaN at clock edges in runs that stopped (doc/design-notes.md).
* The clock runs from clk_start, which each deck sets: 0.45 us where the power-up itself is judged
* (with the pulse at 0.2 us below, a clock from 0.2 us), else 11.95 us, before the bias's ready at
* every corner (about 16 us at ff_hot, the earliest), so that the controller meets ready and starts
* its 80-clock hold as it does with a clock from 0.2 us. Until ready the controller only holds, so
* each such clock (about 45 time points at rest) served no judged figure. 11.95 us is 0.2 us plus 47
* periods, so the edges fall where they fell with the clock from 0.2 us. One pulse at 0.2 us comes first in every deck: the cosimulated controller takes
* its asynchronous reset (rst_n low from t = 0) at its first clock edge, as a flop's reset level
* would at once, so rst closes the switch across Cint from there.
vclk_reset clk_src clk_run pulse(0 {dvdd} 0.2u 2n 2n 123n 1)
vclk clk_run 0 pulse(0 {dvdd} {clk_start} 2n 2n 123n 250n)
rclk clk_src clk 100
* rst_n and run from the tester through 100 ohm like clk: each pin is loaded by the controller's
* input gate in the core
vrst rst_src 0 pwl(0 0 3u 0 3.002u {dvdd})
rrst rst_src rst_n 100
rrun dvdd run 100
* trim code from the parameter trim_code, bit k high at dvdd, static pins through 1 kohm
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
rtrim0 trim0_src trim0 1k
rtrim1 trim1_src trim1 1k
rtrim2 trim2_src trim2 1k
rtrim3 trim3_src trim3 1k
rtrim4 trim4_src trim4 1k

* REFERENCE VOLTAGE through 1 kohm
vvref vref_src 0 pwl(0 0 2u 0.5)
rvref vref_src vref 1k

* CORE
xcore avdd 0 dvdd 0 clk rst_n run iin vref trim0 trim1 trim2 trim3 trim4
+ code0 code1 code2 code3 code4 code5 code6 code7 valid ovr felsic_ion_core

* SENSOR, its current measured at the pin
xsensor sensor_d gate sens isfet
viin sensor_d iin 0

* IREF: the current into the drain of the core's own sink cascode, the device that delivers Iref
* to isink (channel current plus drain-to-bulk current, from the model's operating-point outputs
* ids and idb); each deck saves both and writes their sum as iref_core. It is the reference of this
* run, with this sample's mismatch, at the voltage it works at.
