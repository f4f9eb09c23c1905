felsic-ion idd: mean analog supply current over one conversion at 50% of full scale
.include $ROOT/spice/felsic_ion_core.spice
.include $ROOT/spice/controller_cosim.spice
.include $ROOT/benches/isfet.spice
* SUPPLIES: each run powers up from zero over 2 us, so that the latches and the bias start from a
* defined state rather than from an operating point that ngspice finds only by its transient fallback
vavdd avdd 0 pwl(0 0 2u {vdd})
vdvdd dvdd 0 pwl(0 0 2u {dvdd})
vsens sens 0 pwl(0 0 2u {vdd})
* trim code 16, the middle of the range
.param trim_code=16
* the tester starts the clock at 11.95 us (channel.spice)
.param clk_start=11.95u

.include $ROOT/benches/channel.spice
.include $ROOT/benches/deck_end.spice

* SENSOR at 100 nA, on its own supply so that its current stays out of avdd
xs50 s50_g s50_g sens isfet
i50 s50_g 0 100n
rgate s50_g gate 10k

* the clock lead from the tester buffer to the pin
xw_clk_lead clk 0 cparasitic c=10f

* ends 0.5 us after the first valid pulse, one clock after the third run-up has begun, which closes
* the measured conversion (deck_end.spice; 140.5 us at tt); the .tran end is a cap. Only what the
* measures read is saved.
.tran 20n 145u 0 20n uic
.control
save v(xcore.up) i(vavdd) i(vdvdd) i(viin) v(after_valid1)
stop when v(after_valid1) > 0.5
run
meas tran first when v(xcore.up)=0.6 rise=2
meas tran second when v(xcore.up)=0.6 rise=3
meas tran iavdd avg i(vavdd) from=first to=second
meas tran idvdd avg i(vdvdd) from=first to=second
meas tran isensor avg i(viin) from=first to=second
let iavdd_ua = -iavdd*1e6
let idvdd_ua = -idvdd*1e6
let isensor_na = isensor*1e9
let conversion_us = (second - first)*1e6
echo "iavdd_ua = $&iavdd_ua"
echo "idvdd_ua = $&idvdd_ua"
echo "isensor_na = $&isensor_na"
echo "conversion_us = $&conversion_us"
.endc
.end
