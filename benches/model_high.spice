felsic-ion model agreement at 90%: priming at 10%, then one conversion at 90% of full scale
* benches/model.py puts the corner's models, the cells and .param trim_code in front of this deck
* and runs it beside benches/model_low.spice, whose conversions at 10% and 50% follow a priming of
* their own. The fractional code carries no residue, so the conversion at 90% reads the same after
* the priming at 10% as after one at 50%.
.include $ROOT/spice/felsic_ion_core.spice
.include $ROOT/spice/controller_cosim.spice
.include $ROOT/benches/isfet.spice

* SUPPLIES: the run powers up from zero over 2 us, as in the other channel benches
vavdd avdd 0 pwl(0 0 2u {vdd})
vdvdd dvdd 0 pwl(0 0 2u {dvdd})
vsens sens 0 pwl(0 0 2u {vdd})
* the tester starts the clock at 11.95 us (channel.spice)
.param clk_start=11.95u

.include $ROOT/benches/channel.spice
.include $ROOT/benches/deck_end.spice

* SENSOR GATES FOR 20 AND 180 nA: replicas that set the neighbourhood; the current into iin is
* measured at the pin over each run-up
xs10 s10_g s10_g sens isfet
i10 s10_g 0 20n
xs90 s90_g s90_g sens isfet
i90 s90_g 0 180n

* The priming run-up is at 10%, which keeps its run-down short. The sensor moves to 90% while it
* sits on dump after that run-up, counted on the controller's own up output, and stays there.
aup_in [xcore.up] [up_d] up_bridge
.model up_bridge adc_bridge (in_low={dvdd/2} in_high={dvdd/2})
aup_inv up_d up_n invert
.model invert d_inverter (rise_delay=1n fall_delay=1n)
acount0 one up_n zero zero count0 count0_n toggle
acount1 one count0_n zero zero count1 count1_n toggle
.model toggle d_tff (clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n)
aone one high
.model high d_pullup
azero zero low
.model low d_pulldown
* high from the first up fall to the fourth
aselect [count0 count1] select either
.model either d_or (rise_delay=1n fall_delay=1n)
aselect_out [select] [select_v] select_dac
.model select_dac dac_bridge (out_low=0 out_high=1 t_rise=100n t_fall=100n)
bgate gate_src 0 v=v(s10_g) + v(select_v)*(v(s90_g) - v(s10_g))
rgate gate_src gate 10k

* ends 0.5 us after the first valid pulse, the conversion at 90% (deck_end.spice; about 128 us at
* ff_hot, 154 us at ss_cold); the .tran end is a cap
.tran 20n 165u 0 20n uic
.control
save v(clk) v(xcore.up) v(xcore.dn) v(xcore.vint) v(valid) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6) v(code7) v(ovr) i(viin) v(xcore.sum) v(xcore.vcm)
+ @n.xcore.xref.xmsink_cascode.nsg13_hv_nmos[ids] @n.xcore.xref.xmsink_cascode.nsg13_hv_nmos[idb]
+ v(xcore.dump) v(select_v) v(after_valid1)
stop when v(after_valid1) > 0.5
run
let iref_core = @n.xcore.xref.xmsink_cascode.nsg13_hv_nmos[ids] + @n.xcore.xref.xmsink_cascode.nsg13_hv_nmos[idb]
set wr_singlescale
set wr_vecnames
set wr_onlyvecnames
wrdata model_high.txt clk xcore.up xcore.dn xcore.vint valid code0 code1 code2 code3 code4 code5 code6
+ code7 ovr i(viin) iref_core xcore.sum xcore.vcm xcore.dump select_v
.endc
