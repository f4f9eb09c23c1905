felsic-ion cmp_memory: the comparator's trip point after twenty decisions high and after twenty low
* The comparator with its level_down, biased by the bias block as in the core (vcm on inn, ib_cmp
* on ib). Phase high: 20 decisions at inp = vcm + 1 mV, then inp ramps down to vcm - 1 mV over 100
* decisions (0.02 mV a decision), as vint meets the trip point from above; phase low: 20 decisions
* at vcm - 1 mV, then a ramp up to vcm + 1 mV. benches/cmp_memory_post.py takes each trip point
* midway between the offsets of the decision where cmp flips and the one before it; the two ramps
* are sampled on the same offsets, so a comparator without memory reads memory_mv = 0, and one with
* memory reads it to within a step.
.include $ROOT/build/level_down.spice
.include $ROOT/build/bias.spice

* SUPPLIES from zero over 1 us, the clock following avdd high (reset) until the first sampling edge
vavdd avdd 0 pwl(0 0 1u {vdd})
vdvdd dvdd 0 pwl(0 0 1u {dvdd})

* BIAS BLOCK, its other outputs into their blocks' diode-connected pMOS and the ready level_down,
* as in the core (spice/felsic_ion_core.spice)
xbias avdd 0 vcm ready_hv ib_ota ib_cmp ib_dump ib_ref bias
xload_ota ib_ota ib_ota avdd avdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xload_dump ib_dump ib_dump avdd avdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xload_ref ib_ref ib_ref avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xld_ready avdd dvdd 0 ready_hv ready level_down
xw_ready ready 0 cparasitic c=10f
xw_vcm vcm 0 cparasitic c=60f

* INPUT inp = vcm + offset. inp follows vcm through a 20 ns lag, so that vcm's settling and drift
* over many clocks reach both inputs, as they reach vint through the integrator's loop, while a
* kick at the sampling edge reaches inn alone. The ramp down starts 0.7 of a period before a
* sampling edge and the ramp up 0.3 (clear of the clock edges), which puts the offsets of both
* ramps' decisions on one grid.
.param t0=10u per=250n nh=20 nr=100 vd=1m vh=1m
.param ta={t0+(nh-0.7)*per} tb={ta+nr*per} tc={tb+(nh+0.4)*per} tend={tc+nr*per}
.csparam t0={t0} tstop={tend+per}
evcm_copy vcm_copy 0 vcm 0 1
rlag vcm_copy vcm_lag 20k
clag vcm_lag 0 1p
voffset inp_src vcm_lag pwl(0 {vh} {ta} {vh} {ta+1n} {vd} {tb} {-vd} {tb+1n} {-vh} {tc} {-vh} {tc+1n} {-vd}
+ {tend} {vd})
rinp inp_src inp 100
xw_vint inp 0 cparasitic c=40f

* CLOCK at avdd level, high (reset) for the first half of each period; sampling edges at t0 + k per
.param tf=2n tr=3n
vclk clk_hv 0 pwl(0 0 1u {vdd} {t0} {vdd} {t0+tf} 0 {t0+per/2} 0 {t0+per/2+tr} {vdd} {t0+per} {vdd} r={t0})
xw_clk clk_hv 0 cparasitic c=30f

* DEVICE: comparator and its level_down, as in the core
xcmp avdd 0 inp vcm clk_hv cmp_hv ib_cmp comparator
xw_cmp cmp_hv 0 cparasitic c=15f
xld_cmp avdd dvdd 0 cmp_hv cmp level_down

* LOAD on cmp: the controller's input stage as a kit buffer, and a wire
xbuf_cmp cmp_buf cmp dvdd 0 sg13g2_buf_1
xw_cmpd cmp 0 cparasitic c=10f
cbuf cmp_buf 0 5f

.control
save v(cmp) v(clk_hv) v(inp_src) v(vcm_lag) v(vcm) v(xcmp.preamp_p) v(xcmp.preamp_n)
tran 1n $&tstop 0 1n
meas tran vcm_v avg v(vcm) from=$&t0 to=$&tstop
* the record for benches/cmp_memory_post.py on a 1 ns grid: time, clock, offset as applied, cmp,
* vcm and the preamplifier's output
linearize v(cmp) v(clk_hv) v(inp_src) v(vcm_lag) v(vcm) v(xcmp.preamp_p) v(xcmp.preamp_n)
let offset = v(inp_src) - v(vcm_lag)
let preamp = v(xcmp.preamp_p) - v(xcmp.preamp_n)
set wr_singlescale
wrdata cmp_memory.txt v(clk_hv) offset v(cmp) v(vcm) preamp
.endc
.end
