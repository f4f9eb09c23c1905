felsic-ion convert at 10%: reset, priming and two conversions at 10% of full scale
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

* SENSOR at 20 nA
* a diode-connected replica sets the gate; the current into iin is measured at the pin
xs10 s10_g s10_g sens isfet
i10 s10_g 0 20n
bgate gate_src 0 v=v(s10_g)
rgate gate_src gate 10k

* ends 0.5 us after the second valid pulse, the judged pair's last (deck_end.spice; 113.0 us at tt,
* 123.0 us at ss_cold); the .tran end is a cap
.tran 20n 130u 0 20n uic
.control
save v(clk) v(xcore.up) v(xcore.dn) v(xcore.vint) v(valid) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6) v(code7) v(ovr) i(viin) v(xcore.sum) v(xcore.vcm)
+ @n.xcore.xref.xmsink_cascode.nsg13_hv_nmos[ids] @n.xcore.xref.xmsink_cascode.nsg13_hv_nmos[idb]
+ v(xcore.dump) v(after_valid2)
stop when v(after_valid2) > 0.5
run
let iref_core = @n.xcore.xref.xmsink_cascode.nsg13_hv_nmos[ids] + @n.xcore.xref.xmsink_cascode.nsg13_hv_nmos[idb]
set wr_singlescale
set wr_vecnames
set wr_onlyvecnames
wrdata convert_low.txt clk xcore.up xcore.dn xcore.vint valid code0 code1 code2 code3 code4 code5 code6
+ code7 ovr i(viin) iref_core xcore.sum xcore.vcm xcore.dump
.endc
.end
