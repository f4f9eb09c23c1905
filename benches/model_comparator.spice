felsic-ion model block run: the comparator's trip point and decision delay
* The comparator with its level_down and the controller's input buffer on cmp, as in the core
* (benches/cmp_decision.spice). inn sits at 1.5 V. inp starts 1 mV above it, which sets the latch,
* then steps to 1 mV below (cmp falls) and 1 mV above (cmp rises): the later of the two flips, from
* its sampling edge to cmp at dvdd/2, is the decision delay. inp then ramps from 3 mV below inn to 3 mV above over 24 decisions (0.25 mV a
* clock), as vint rises through the trip point in a run-down, and the first decision that reads
* high places the trip point (felsic_ion.model). After some twenty high decisions a decision at
* 1 mV below still read high, so the ramp rises from below and the 1 mV steps come first.
* benches/model.py puts the corner's models and the cells in front of this deck.

* SUPPLIES
vavdd avdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})

* BIAS: 0.75 uA, below what the bias block gives at every corner (benches/cmp_decision.spice)
iib ib 0 0.75u

* INPUTS through 100 ohm and the core's wire loads: through the 10 kohm of benches/cmp_decision.spice
* the inputs' own current each clock moved inp 0.5 to 1.1 mV from its source. The steps come 60 ns
* into a reset phase.
.param vcm_v=1.5 t0=1.5u per=250n
vinp inp_src 0 pwl(0 {vcm_v+1m} {t0+0.5*per+60n} {vcm_v+1m} {t0+0.5*per+61n} {vcm_v-1m}
+ {t0+1.5*per+60n} {vcm_v-1m} {t0+1.5*per+61n} {vcm_v+1m} {t0+2.5*per+60n} {vcm_v+1m}
+ {t0+2.5*per+61n} {vcm_v-3.5m} {t0+3*per} {vcm_v-3m} {t0+27*per} {vcm_v+3m})
vinn inn_src 0 {vcm_v}
rinp inp_src inp 100
rinn inn_src inn 100
xw_vint inp 0 cparasitic c=40f
xw_vcm inn 0 cparasitic c=60f

* CLOCK at avdd level, high (reset) for the first half of each period, sampling edges at t0 + k per
vclk clk_hv 0 pulse({vdd} 0 {t0} 2n 3n {per/2-2n} {per})
xw_clk clk_hv 0 cparasitic c=30f

* DEVICE
xcmp avdd 0 inp inn clk_hv cmp_hv ib comparator
xw_cmp cmp_hv 0 cparasitic c=15f
xld_cmp avdd dvdd 0 cmp_hv cmp level_down

* LOAD on cmp
xbuf_cmp cmp_buf cmp dvdd 0 sg13g2_buf_1
xw_cmpd cmp 0 cparasitic c=10f
cbuf cmp_buf 0 5f

.tran 0.1n {t0+27.5*per}
.control
save v(clk_hv) v(inp) v(inn) v(cmp)
run
set wr_singlescale
set wr_vecnames
set wr_onlyvecnames
wrdata comparator.txt clk_hv inp inn cmp
.endc
