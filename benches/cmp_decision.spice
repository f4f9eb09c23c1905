felsic-ion cmp_decision: comparator decision time for 1 mV, through its level_down, both polarities
* The comparator alone with its level_down on the output, as in the core (xcmp, xld_cmp), biased by
* the bias block (vcm on inn, ib_cmp on ib). Three decisions at 4 MHz after the bias has settled:
* inp 1 mV below vcm, then 1 mV above (cmp must rise), then 1 mV below again (cmp must fall). Each
* is timed from the comparator clock's falling (sampling) edge at avdd/2 to cmp crossing dvdd/2; the
* worse of the two flips is the figure.
.include $ROOT/build/level_down.spice
.include $ROOT/build/bias.spice

* SUPPLIES from zero over 1 us, the clock following avdd high (reset), so the latch and the bias start
* from a defined state rather than from an operating point
vavdd avdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})

* BIAS BLOCK, its other outputs into their blocks' diode-connected pMOS and the ready level_down,
* as in the core (spice/felsic_ion_core.spice); vcm_v is vcm at the first sampling edge, 10 us in
xbias avdd 0 vcm ready_hv ib_ota ib_cmp ib_dump ib_ref bias
xload_ota ib_ota ib_ota avdd avdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xload_dump ib_dump ib_dump avdd avdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xload_ref ib_ref ib_ref avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xld_ready avdd dvdd 0 ready_hv ready level_down
xw_ready ready 0 cparasitic c=10f
xw_vcm vcm 0 cparasitic c=60f

* INPUT inp = vcm + offset, following vcm through a 20 ns lag (benches/cmp_memory.spice), through
* 100 ohm and the core's wire load of vint. The sign changes 60 ns into each reset phase, 65 ns
* before the next sampling edge.
.param t0=10u per=250n vd=1m
evcm_copy vcm_copy 0 vcm 0 1
rlag vcm_copy vcm_lag 20k
clag vcm_lag 0 1p
voffset inp_src vcm_lag pwl(0 {-vd} {t0+per/2+60n} {-vd} {t0+per/2+61n} {vd}
+ {t0+3*per/2+60n} {vd} {t0+3*per/2+61n} {-vd})
rinp inp_src inp 100
xw_vint inp 0 cparasitic c=40f

* CLOCK at avdd level, high (reset) for the first half of each 250 ns period. The level_up drives
* this pin (with the comparator and 30 fF) with 1.3 to 1.6 ns falls and 2.2 to 2.6 ns rises (10 to
* 90%, schematic, three corners); here 2 ns falls and 3 ns rises, end to end. Sampling edges at
* t0, t0 + 250 ns and t0 + 500 ns.
.param tf=2n tr=3n
vclk clk_hv 0 pwl(0 0 1u {vdd} {t0} {vdd} {t0+tf} 0 {t0+per/2} 0 {t0+per/2+tr} {vdd}
+ {t0+per} {vdd} {t0+per+tf} 0 {t0+3*per/2} 0 {t0+3*per/2+tr} {vdd}
+ {t0+2*per} {vdd} {t0+2*per+tf} 0 {t0+5*per/2} 0 {t0+5*per/2+tr} {vdd})
xw_clk clk_hv 0 cparasitic c=30f

* DEVICE: comparator and its level_down, as in the core; the comparator's own supply through a sense
* source (its bias diode included)
vsense_cmp avdd avdd_cmp 0
xcmp avdd_cmp 0 inp vcm clk_hv cmp_hv ib_cmp comparator
xw_cmp cmp_hv 0 cparasitic c=15f
xld_cmp avdd dvdd 0 cmp_hv cmp level_down

* LOAD on cmp: the controller's input stage as a kit buffer at transistor level, and a wire
xbuf_cmp cmp_buf cmp dvdd 0 sg13g2_buf_1
xw_cmpd cmp 0 cparasitic c=10f
cbuf cmp_buf 0 5f

.tran 0.1n {t0+3*per} 0 0.5n
* sampling edges of the second and third decisions, and cmp's flips after them
.meas tran t_edge_up when v(clk_hv)='vdd/2' fall=1 td={t0+per-10n}
.meas tran t_cmp_up when v(cmp)='dvdd/2' rise=1 td={t0+per-10n}
.meas tran t_edge_dn when v(clk_hv)='vdd/2' fall=1 td={t0+2*per-10n}
.meas tran t_cmp_dn when v(cmp)='dvdd/2' fall=1 td={t0+2*per-10n}
.meas tran vcm_v find v(vcm) at={t0}
* the comparator's supply current, mean over the three clocks
.meas tran idd_cmp avg i(vsense_cmp) from={t0} to={t0+3*per}
.meas tran idd_cmp_ua param='idd_cmp*1e6'
.meas tran cmp_decision_ns param='max(t_cmp_up-t_edge_up, t_cmp_dn-t_edge_dn)*1e9'
.end
