felsic-ion startup_slow: bias after a 1 ms and a 100 ms avdd ramp from zero

vavdd avdd 0 pwl(0 0 1m {vdd} 1.2m {vdd})
vload load_supply 0 pwl(0 0 1m {vdd} 1.2m {vdd})
xbias avdd 0 vcm ready ib_ota ib_cmp ib_dump ib_ref bias

* each output into its block's diode-connected pMOS
vsense ib_ota sense 0
xload_ota sense sense load_supply load_supply sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_cmp ib_cmp ib_cmp load_supply load_supply sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_dump ib_dump ib_dump load_supply load_supply sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_ref ib_ref ib_ref load_supply load_supply sg13_hv_pmos w=2u l=4u ng=1 m=1

.save v(avdd) v(vcm) v(ready) i(vsense) v(xbias.start)
.control
let vdd_level = @vavdd[pwl][3]
let ramps = vector(2)
let ramps[0] = 1e-3
let ramps[1] = 100e-3
let settle = vector(2)
let vcm_end = vector(2)
let start_peak = vector(2)
let k = 0
repeat 2
  let ramp = ramps[k]
  let stop = ramp + 200u
  alter @vavdd[pwl] = [ 0 0 $&ramp $&vdd_level $&stop $&vdd_level ]
  alter @vload[pwl] = [ 0 0 $&ramp $&vdd_level $&stop $&vdd_level ]
* the supply moves slowly: steps of 10 us at most, shorter wherever the bias moves
  let step_max = 10u
  tran $&step_max $&stop 0 $&step_max
* final values over the last 40 us, short of the last point so that rounding keeps it in range
  let window = ramp + 150u
  let window_end = ramp + 190u
  meas tran vcm_final avg v(vcm) from=$&window to=$&window_end
  meas tran ib_final avg i(vsense) from=$&window to=$&window_end
  meas tran start_max max v(xbias.start) from=0 to=$&ramp
  let error_vcm = abs(v(vcm)/vcm_final - 1)
  let error_ib = abs(i(vsense)/ib_final - 1)
  let error_worst = (error_vcm + error_ib + abs(error_vcm - error_ib))/2
* 1 s, past either run, stands for outputs that never settled: a failed measure keeps its old value
  let last_out = 1
  meas tran last_out when error_worst=0.01 cross=last from=1u to=$&window
* time past the ramp's end; zero when the outputs were within 1% before it
  let late = (last_out - ramp)*1e6
  let settle[k] = (late + abs(late))/2
  let vcm_end[k] = vcm_final
  let start_peak[k] = start_max
  destroy
  let k = k + 1
end
let settle_1ms_us = settle[0]
let settle_100ms_us = settle[1]
let vcm_1ms_v = vcm_end[0]
let vcm_100ms_v = vcm_end[1]
let start_peak_1ms_v = start_peak[0]
let start_peak_100ms_v = start_peak[1]
echo "settle_1ms_us = $&settle_1ms_us"
echo "settle_100ms_us = $&settle_100ms_us"
echo "vcm_1ms_v = $&vcm_1ms_v"
echo "vcm_100ms_v = $&vcm_100ms_v"
echo "start_peak_1ms_v = $&start_peak_1ms_v"
echo "start_peak_100ms_v = $&start_peak_100ms_v"
.endc
.end
