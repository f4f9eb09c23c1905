felsic-ion cmp_decision: comparator decision time for 1 mV, through its level_down, both polarities
* The comparator alone with its level_down on the output, as in the core (xcmp, xld_cmp). Three
* decisions at 4 MHz: inp 1 mV below inn, then 1 mV above (cmp must rise), then 1 mV below again
* (cmp must fall). Each is timed from the comparator clock's falling (sampling) edge at avdd/2 to
* cmp crossing dvdd/2; the worse of the two flips is the figure.
.include $ROOT/build/level_down.spice

* SUPPLIES from zero over 1 us, the clock following avdd high (reset), so the latch and the bias start
* from a defined state rather than from an operating point
vavdd avdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})

* BIAS: 0.75 uA sunk at ib, below the 0.767 uA that the bias block gives at ss_cold (the least of
* the three corners), at every corner
iib ib 0 0.75u

* INPUTS at vcm 1.5 V +/- 0.5 mV, each through 10 kohm and the core's wire load (vint 40 fF,
* vcm 60 fF); the sign changes 60 ns into each reset phase, 65 ns before the next sampling edge
.param vcm_v=1.5 vd=0.5m t0=1.5u per=250n
vinp inp_src 0 pwl(0 {vcm_v-vd} {t0+per/2+60n} {vcm_v-vd} {t0+per/2+61n} {vcm_v+vd}
+ {t0+3*per/2+60n} {vcm_v+vd} {t0+3*per/2+61n} {vcm_v-vd})
vinn inn_src 0 pwl(0 {vcm_v+vd} {t0+per/2+60n} {vcm_v+vd} {t0+per/2+61n} {vcm_v-vd}
+ {t0+3*per/2+60n} {vcm_v-vd} {t0+3*per/2+61n} {vcm_v+vd})
rinp inp_src inp 10k
rinn inn_src inn 10k
xw_vint inp 0 cparasitic c=40f
xw_vcm inn 0 cparasitic c=60f

* CLOCK at avdd level, high (reset) for the first half of each 250 ns period. The level_up drives
* this pin (with the comparator and 30 fF) with 1.3 to 1.6 ns falls and 2.2 to 2.6 ns rises (10 to
* 90%, schematic, three corners); here 2 ns falls and 3 ns rises, end to end. Sampling edges at
* t0, t0 + 250 ns and t0 + 500 ns.
.param tf=2n tr=3n
vclk clk_hv 0 pwl(0 0 1u {vdd} {t0} {vdd} {t0+tf} 0 {t0+per/2} 0 {t0+per/2+tr} {vdd}
+ {t0+per} {vdd} {t0+per+tf} 0 {t0+3*per/2} 0 {t0+3*per/2+tr} {vdd}
+ {t0+2*per} {vdd} {t0+2*per+tf} 0 {t0+5*per/2} 0 {t0+5*per/2+tr} {vdd})
xw_clk clk_hv 0 cparasitic c=30f

* DEVICE: comparator and its level_down, as in the core
xcmp avdd 0 inp inn clk_hv cmp_hv ib comparator
xw_cmp cmp_hv 0 cparasitic c=15f
xld_cmp avdd dvdd 0 cmp_hv cmp level_down

* LOAD on cmp: the controller's input stage as a kit buffer at transistor level, and a wire
xbuf_cmp cmp_buf cmp dvdd 0 sg13g2_buf_1
xw_cmpd cmp 0 cparasitic c=10f
cbuf cmp_buf 0 5f

.tran 0.1n {t0+3*per}
* sampling edges of the second and third decisions, and cmp's flips after them
.meas tran t_edge_up when v(clk_hv)='vdd/2' fall=1 td={t0+per-10n}
.meas tran t_cmp_up when v(cmp)='dvdd/2' rise=1 td={t0+per-10n}
.meas tran t_edge_dn when v(clk_hv)='vdd/2' fall=1 td={t0+2*per-10n}
.meas tran t_cmp_dn when v(cmp)='dvdd/2' fall=1 td={t0+2*per-10n}
.meas tran cmp_decision_ns param='max(t_cmp_up-t_edge_up, t_cmp_dn-t_edge_dn)*1e9'
.end
