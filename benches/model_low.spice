felsic-ion model agreement at 10% and 50%: priming at 10%, then one conversion at 10% and one at 50%
* benches/model.py puts the corner's models, the cells and .param trim_code in front of this deck
* and runs it beside benches/model_high.spice, the conversion at 90% after a priming of its own:
* 358 run-down clocks in one deck took 450 to 530 CPU s.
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

* SENSOR GATES FOR 20 AND 100 nA: replicas that set the neighbourhood; the current into iin is
* measured at the pin over each run-up
xs10 s10_g s10_g sens isfet
i10 s10_g 0 20n
xs50 s50_g s50_g sens isfet
i50 s50_g 0 100n

* Two run-ups at 10% (priming and the first judged conversion), then 50%: the sensor moves while
* it sits on dump after the second run-up, counted on the controller's own up output.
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
aselect_out [count1] [select_v] select_dac
.model select_dac dac_bridge (out_low=0 out_high=1 t_rise=100n t_fall=100n)
bgate gate_src 0 v=v(s10_g) + v(select_v)*(v(s50_g) - v(s10_g))
rgate gate_src gate 10k

* ends 0.5 us after the second valid pulse, the conversion at 50% (deck_end.spice; about 128 us at
* ff_hot, 150 us at ss_cold); the .tran end is a cap
.tran 20n 160u 0 20n uic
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
wrdata model_low.txt clk xcore.up xcore.dn xcore.vint valid code0 code1 code2 code3 code4 code5 code6
+ code7 ovr i(viin) iref_core xcore.sum xcore.vcm xcore.dump
.endc
