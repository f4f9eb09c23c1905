felsic-ion startup: bias after a 10 us avdd ramp, then a 5 us dip to 1.5 V

vavdd avdd 0 pwl(0 0 10u {vdd} 60u {vdd} 61u 1.5 66u 1.5 67u {vdd})
vload load_supply 0 pwl(0 0 10u {vdd} 60u {vdd} 61u 1.5 66u 1.5 67u {vdd})
xbias avdd 0 vcm ready ib_ota ib_cmp ib_dump ib_ref bias

* each output into its block's diode-connected pMOS
vsense ib_ota sense 0
xload_ota sense sense load_supply load_supply sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_cmp ib_cmp ib_cmp load_supply load_supply sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_dump ib_dump ib_dump load_supply load_supply sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ref ib_ref ib_ref load_supply load_supply sg13_hv_pmos w=2u l=4u ng=1 m=1

.save v(avdd) v(vcm) v(ready) i(vsense) i(vavdd) i(vload)
.control
tran 20n 120u 0 50n
let half = v(avdd)[length(v(avdd))-1]/2
meas tran vcm_final avg v(vcm) from=50u to=58u
meas tran ib_final avg i(vsense) from=50u to=58u
meas tran idd_bias avg i(vavdd) from=50u to=58u
meas tran idd_load avg i(vload) from=50u to=58u
let error_vcm = abs(v(vcm)/vcm_final - 1)
let error_ib = abs(i(vsense)/ib_final - 1)
let error_worst = (error_vcm + error_ib + abs(error_vcm - error_ib))/2
meas tran last_out when error_worst=0.01 cross=last from=1u to=59u
meas tran last_out_dip when error_worst=0.01 cross=last from=61u to=119u
meas tran ready_rise when v(ready)=half rise=1
meas tran ready_fall when v(ready)=half fall=1
* the first rise once the dip holds avdd at 1.5 V: ready may follow avdd down through half of it
meas tran ready_rise_dip when v(ready)=half rise=1 from=62u
meas tran ready_dip_max max v(ready) from=62u to=66u
meas tran vcm_end avg v(vcm) from=110u to=119u
let settle_us = (last_out - 10u)*1e6
let dip_settle_us = (last_out_dip - 67u)*1e6
let ready_us = (ready_rise - 10u)*1e6
let dip_ready_us = (ready_rise_dip - 67u)*1e6
let ready_margin_us = (ready_rise - last_out)*1e6
let idd_ua = -(idd_bias + idd_load)*1e6
let ib_ua = -ib_final*1e6
echo "vcm_v = $&vcm_final"
echo "ib_ua = $&ib_ua"
echo "idd_ua = $&idd_ua"
echo "settle_us = $&settle_us"
echo "ready_us = $&ready_us"
echo "dip_settle_us = $&dip_settle_us"
echo "dip_ready_us = $&dip_ready_us"
echo "ready_in_dip_v = $&ready_dip_max"
echo "vcm_after_dip_v = $&vcm_end"
.endc
.end
