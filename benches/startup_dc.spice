felsic-ion startup_dc: bias from its zero-current state with avdd steady

vavdd avdd 0 {vdd}
vload load_supply 0 {vdd}
xbias avdd 0 vcm ready ib_ota ib_cmp ib_dump ib_ref bias

* each output into its block's diode-connected pMOS
vsense ib_ota sense 0
xload_ota sense sense load_supply load_supply sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_cmp ib_cmp ib_cmp load_supply load_supply sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_dump ib_dump ib_dump load_supply load_supply sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ref ib_ref ib_ref load_supply load_supply sg13_hv_pmos w=2u l=4u ng=1 m=1

* ZERO-CURRENT STATE
* Every node at the level it holds with no current, and the start capacitor already charged to avdd,
* so that no supply slew couples into the start node; nodes not named start at 0 V.
.ic v(xbias.bias_p)={vdd} v(xbias.xckick.1)={vdd}
+ v(xbias.supply_sense)={vdd} v(xbias.delay_bar)={vdd}
+ v(sense)={vdd} v(ib_ota)={vdd} v(ib_cmp)={vdd} v(ib_dump)={vdd} v(ib_ref)={vdd}

* ngspice's shunts at 1e-15 S, so that only the devices' own currents can start the bias
.option gmin=1e-15

.save v(vcm) v(xbias.start) i(vsense)
.control
tran 10u 100m 0 10u uic
meas tran vcm_100us_v find v(vcm) at=100u
meas tran vcm_1ms_v find v(vcm) at=1m
meas tran vcm_100ms_v find v(vcm) at=99.9m
meas tran ib_100ms_a find i(vsense) at=99.9m
meas tran start_peak_v max v(xbias.start)
* 1 s, past the run, stands for a bias that never reached 90% of 1.5 V
let vcm_up = 1
meas tran vcm_up when v(vcm)=1.35 rise=1
let start_us = vcm_up*1e6
let ib_100ms_ua = -ib_100ms_a*1e6
echo "start_us = $&start_us"
echo "vcm_100us_v = $&vcm_100us_v"
echo "vcm_1ms_v = $&vcm_1ms_v"
echo "vcm_100ms_v = $&vcm_100ms_v"
echo "ib_100ms_ua = $&ib_100ms_ua"
echo "start_peak_v = $&start_peak_v"
.endc
.end
