felsic-ion power_up: avdd 50 us after dvdd and rst_n, then a 5 us avdd dip to 1.5 V, at 20 nA
.include $ROOT/spice/felsic_ion_core.spice
.include $ROOT/spice/controller_cosim.spice
.include $ROOT/benches/isfet.spice

* SUPPLIES
* dvdd and the sensor's supply come up over 2 us and rst_n is released at 3 us, while avdd stays at
* zero until 50 us. The dip starts 10 us after the first valid code of the late start (145.1 us at tt).
.param dip_start=151u
vdvdd dvdd 0 pwl(0 0 2u {dvdd})
vsens sens 0 pwl(0 0 2u {vdd})
vavdd avdd 0 pwl(0 0 50u 0 60u {vdd} {dip_start} {vdd} {dip_start + 1u} 1.5 {dip_start + 6u} 1.5
+ {dip_start + 7u} {vdd})
* trim code 16, the middle of the range
.param trim_code=16
* the clock runs from 0.2 us, through the late avdd that this deck judges (channel.spice)
.param clk_start=0.45u

.include $ROOT/benches/channel.spice
.include $ROOT/benches/deck_end.spice

* SENSOR at 20 nA
* a diode-connected replica sets the gate; the current into iin is measured at the pin
xs10 s10_g s10_g sens isfet
i10 s10_g 0 20n
bgate gate_src 0 v=v(s10_g)
rgate gate_src gate 10k

* ends 0.5 us after the second valid pulse, the first after the dip (deck_end.spice; 246.2 us at tt);
* the .tran end is a cap
.tran 20n 265u 0 20n uic
.control
save v(clk) v(xcore.up) v(xcore.dn) v(xcore.vint) v(valid) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6) v(code7) v(ovr) i(viin) v(xcore.sum) v(xcore.vcm)
+ @n.xcore.xref.xmsink_cascode.nsg13_hv_nmos[ids] @n.xcore.xref.xmsink_cascode.nsg13_hv_nmos[idb]
+ v(xcore.dump) v(avdd) v(xcore.ready) v(after_valid2)
stop when v(after_valid2) > 0.5
run
let iref_core = @n.xcore.xref.xmsink_cascode.nsg13_hv_nmos[ids] + @n.xcore.xref.xmsink_cascode.nsg13_hv_nmos[idb]
set wr_singlescale
set wr_vecnames
set wr_onlyvecnames
wrdata power_up.txt clk xcore.up xcore.dn xcore.vint valid code0 code1 code2 code3 code4 code5 code6
+ code7 ovr i(viin) iref_core xcore.sum xcore.vcm xcore.dump avdd xcore.ready
.endc
.end
