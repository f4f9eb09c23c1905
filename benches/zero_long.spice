felsic-ion zero_long: priming at 10%, thirty zero-input conversions, then one at 10%
.include $ROOT/spice/felsic_ion_core.spice
.include $ROOT/spice/controller_cosim.spice
.include $ROOT/benches/isfet.spice
* SUPPLIES: the run powers up from zero over 2 us, as in the other channel benches
vavdd avdd 0 pwl(0 0 2u {vdd})
vdvdd dvdd 0 pwl(0 0 2u {dvdd})
vsens sens 0 pwl(0 0 2u {vdd})
* trim code 16, the middle of the range
.param trim_code=16
* the tester starts the clock at 11.95 us (channel.spice)
.param clk_start=11.95u

.include $ROOT/benches/channel.spice

* Design review R3: if the net charge of a zero-input conversion pulled vint up, nothing would
* bring it back, and a later conversion would read low. Here the sensor carries 20 nA for the first
* run-up (priming), is off for the next thirty, and carries 20 nA again for the 32nd, which is judged.
xs10 s10_g s10_g sens isfet
i10 s10_g 0 20n

* up falls counted by a ripple counter of six toggle flops
aup_in [xcore.up] [up_d] up_bridge
.model up_bridge adc_bridge (in_low={dvdd/2} in_high={dvdd/2})
aup_inv up_d up_n invert
.model invert d_inverter (rise_delay=1n fall_delay=1n)
acount0 one up_n zero zero count0 count0_n toggle
acount1 one count0_n zero zero count1 count1_n toggle
acount2 one count1_n zero zero count2 count2_n toggle
acount3 one count2_n zero zero count3 count3_n toggle
acount4 one count3_n zero zero count4 count4_n toggle
acount5 one count4_n zero zero count5 count5_n toggle
.model toggle d_tff (clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n)
aone one high
.model high d_pullup
azero zero low
.model low d_pulldown
* the sensor is on at count 0 (priming) and at count 31 = 011111 (the judged run-up)
anone [count0 count1 count2 count3 count4 count5] at_zero none
.model none d_nor (rise_delay=1n fall_delay=1n)
athirtyone [count0 count1 count2 count3 count4 count5_n] at_thirtyone all
.model all d_and (rise_delay=1n fall_delay=1n)
aon [at_zero at_thirtyone] sensor_on either
.model either d_or (rise_delay=1n fall_delay=1n)
aon_out [sensor_on] [select_v] on_dac
.model on_dac dac_bridge (out_low=0 out_high=1 t_rise=100n t_fall=100n)
bgate gate_src 0 v=v(sens) + v(select_v)*(v(s10_g) - v(sens))
rgate gate_src gate 10k

* ends once the judged conversion's valid pulse has come at every corner
.tran 20n 620u 0 20n uic
.control
save v(clk) v(xcore.up) v(xcore.dn) v(xcore.vint) v(valid) v(code0) v(code1) v(code2) v(code3)
+ v(code4) v(code5) v(code6) v(code7) v(ovr) i(viin) v(xcore.sum) v(xcore.vcm)
+ @n.xcore.xref.xmsink_cascode.nsg13_hv_nmos[ids] @n.xcore.xref.xmsink_cascode.nsg13_hv_nmos[idb]
+ v(xcore.dump) v(select_v)
run
let iref_core = @n.xcore.xref.xmsink_cascode.nsg13_hv_nmos[ids] + @n.xcore.xref.xmsink_cascode.nsg13_hv_nmos[idb]
set wr_singlescale
set wr_vecnames
set wr_onlyvecnames
wrdata zero_long.txt clk xcore.up xcore.dn xcore.vint valid code0 code1 code2 code3 code4 code5 code6
+ code7 ovr i(viin) iref_core xcore.sum xcore.vcm xcore.dump select_v
.endc
.end
