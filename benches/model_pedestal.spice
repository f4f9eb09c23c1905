felsic-ion model block run: the pedestal packet, the integrating capacitor and vcm
* The integrator, steering, reference, dump buffer and bias of the core with their wire loads, the
* switch controls from kit buffers and level_ups as the controller drives them, and the sensor off on
* iin. After reset and once the reference has settled, two zero-input conversions of one run-down
* clock each, then 8 clocks of run-down alone. vint is read in the idle clocks between them: the 8
* clocks give the step of one LSB, each conversion the charge that reached sum beside its clock of
* reference (felsic_ion.model). One clock keeps vint within a few mV of sum, as the channel holds it
* near the trip point, so that the reset switch leaks as little as it does there.
* benches/model.py puts the corner's models, the cells and .param trim_code in front of this deck.
.include $ROOT/benches/isfet.spice

* SUPPLIES
vavdd avdd 0 pwl(0 0 2u {vdd})
vdvdd dvdd 0 pwl(0 0 2u {dvdd})
vsens sens 0 pwl(0 0 2u {vdd})
vvref vref_src 0 pwl(0 0 2u 0.5)
rvref vref_src vref 1k

* TRIM PINS at trim_code
.param trim_b0={trim_code - 2*floor(trim_code/2)}
.param trim_b1={floor(trim_code/2) - 2*floor(trim_code/4)}
.param trim_b2={floor(trim_code/4) - 2*floor(trim_code/8)}
.param trim_b3={floor(trim_code/8) - 2*floor(trim_code/16)}
.param trim_b4={floor(trim_code/16) - 2*floor(trim_code/32)}
btrim0 trim0 0 v={trim_b0}*v(dvdd)
btrim1 trim1 0 v={trim_b1}*v(dvdd)
btrim2 trim2 0 v={trim_b2}*v(dvdd)
btrim3 trim3 0 v={trim_b3}*v(dvdd)
btrim4 trim4 0 v={trim_b4}*v(dvdd)

* BLOCKS, as in spice/felsic_ion_core.spice
xbias avdd 0 vcm ready_hv ib_ota ib_cmp ib_dump ib_ref bias
xota avdd 0 vcm sum vint ib_ota integrator_ota
xcint sum vint cap_cmim w=46.15u l=46.15u m=1
xdump avdd 0 sum dump ib_dump dump_buffer
xref avdd 0 dvdd vref trim0 trim1 trim2 trim3 trim4 isink ib_ref ref_gate ref_gate reference
xsteer avdd 0 iin isink sum dump vint up_hv dn_hv rst_hv pre_hv vref steering
xdet dvdd avdd 0 nodvdd dvdd_detect
xlu_up dvdd avdd 0 up up_hv up_hvb nodvdd level_up
xlu_dn dvdd avdd 0 dn dn_hv dn_hvb nodvdd level_up
xlu_rst dvdd avdd 0 rst rst_hv rst_hvb nodvdd level_up
xlu_pre dvdd avdd 0 pre pre_hv pre_hvb nodvdd level_up
* the comparator's inputs on vint and vcm, its bias output loaded as in the core
xcmp avdd 0 vint vcm clk_cmp cmp_hv ib_cmp comparator
vclk_cmp clk_cmp 0 0

* WIRE LOADS, as in the core
xw_sum sum 0 cparasitic c=30f
xw_vint vint 0 cparasitic c=40f
xw_vcm vcm 0 cparasitic c=60f
xw_dump dump 0 cparasitic c=30f
xw_isink isink 0 cparasitic c=20f
xw_iin iin 0 cparasitic c=20f
xw_up up_hv 0 cparasitic c=20f
xw_dn dn_hv 0 cparasitic c=20f
xw_rst rst_hv 0 cparasitic c=15f
xw_pre pre_hv 0 cparasitic c=10f
xw_pre_hvb pre_hvb 0 cparasitic c=3f
xw_nodvdd nodvdd 0 cparasitic c=30f
xw_up_hvb up_hvb 0 cparasitic c=3f
xw_dn_hvb dn_hvb 0 cparasitic c=3f
xw_rst_hvb rst_hvb 0 cparasitic c=3f
xw_pre_hv pre_hv 0 cparasitic c=3f

* SENSOR OFF on iin, its gate at its supply
xsensor sensor_d sens sens isfet
viin sensor_d iin 0

* SWITCH CONTROLS: the controller's output buffers, each from a source at dvdd; clock k of the
* sequence starts at t0 + k T, with 2 ns edges. rst opens at t0. Conversions: pre in clocks 4 and
* 74, up in 6 to 69 and 76 to 139, dn in 70 and 140; dn alone in 144 to 151.
.param t0=40u per=250n e=2n
vrst rst_src 0 pwl(0 0 2u {dvdd} {t0} {dvdd} {t0+e} 0)
vpre pre_src 0 pwl(0 0 {t0+4*per} 0 {t0+4*per+e} {dvdd} {t0+5*per} {dvdd} {t0+5*per+e} 0
+ {t0+74*per} 0 {t0+74*per+e} {dvdd} {t0+75*per} {dvdd} {t0+75*per+e} 0)
vup up_src 0 pwl(0 0 {t0+6*per} 0 {t0+6*per+e} {dvdd} {t0+70*per} {dvdd} {t0+70*per+e} 0
+ {t0+76*per} 0 {t0+76*per+e} {dvdd} {t0+140*per} {dvdd} {t0+140*per+e} 0)
vdn dn_src 0 pwl(0 0 {t0+70*per} 0 {t0+70*per+e} {dvdd} {t0+71*per} {dvdd} {t0+71*per+e} 0
+ {t0+140*per} 0 {t0+140*per+e} {dvdd} {t0+141*per} {dvdd} {t0+141*per+e} 0
+ {t0+144*per} 0 {t0+144*per+e} {dvdd} {t0+152*per} {dvdd} {t0+152*per+e} 0)
xbup up up_src dvdd 0 sg13g2_buf_1
xbdn dn dn_src dvdd 0 sg13g2_buf_1
xbrst rst rst_src dvdd 0 sg13g2_buf_1
xbpre pre pre_src dvdd 0 sg13g2_buf_1

.tran 20n {t0+155*per} 0 20n uic
.control
save v(vint) v(vcm) v(sum) v(up) v(dn)
+ @n.xref.xmsink_cascode.nsg13_hv_nmos[ids] @n.xref.xmsink_cascode.nsg13_hv_nmos[idb]
run
let iref = @n.xref.xmsink_cascode.nsg13_hv_nmos[ids] + @n.xref.xmsink_cascode.nsg13_hv_nmos[idb]
set wr_singlescale
set wr_vecnames
set wr_onlyvecnames
wrdata pedestal.txt vint vcm sum up dn iref
.endc
