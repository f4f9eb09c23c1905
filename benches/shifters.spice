felsic-ion shifters: avdd first, dvdd absent for 50 us, then dvdd and a clock through every level_up
* The shared dvdd-present detector and the five level_up copies as the core wires them, with avdd
* ramped over 10 us and dvdd held at 0 until 60 us (50 us after avdd is up). While dvdd is absent the
* controller's outputs are unpowered, so each shifter input is a kit buffer on dvdd driven low; once
* dvdd is up, the clock input toggles at 4 MHz so that the release of the pull-downs is seen.

* SUPPLIES
vavdd avdd 0 pwl(0 0 10u {vdd})
vdvdd dvdd 0 pwl(0 0 60u 0 62u {dvdd})

* INPUTS: kit buffers on dvdd, as the controller's output buffers; clk from 64 us on, through the gate
vclk clk_src 0 pulse(0 {dvdd} 64u 2n 2n 123n 250n)
xbclk clk clk_src dvdd 0 sg13g2_buf_1
xcg clk_cmp clk dvdd dvdd 0 sg13g2_lgcp_1
xbup up 0 dvdd 0 sg13g2_buf_1
xbdn dn 0 dvdd 0 sg13g2_buf_1
xbrst rst 0 dvdd 0 sg13g2_buf_1
* pre rises at 64.5 us: its level_up's inverted output pre_hvb must fall (the detector's pull-down
* acts on the other side, out, so this shows that it has let go of outb too)
vpre pre_src 0 pulse(0 {dvdd} 64.5u 2n 2n 500n 1u)
xbpre pre pre_src dvdd 0 sg13g2_buf_1

* DETECTOR AND SHIFTERS, each output with its core wire load
xdet dvdd avdd 0 nodvdd dvdd_detect
xlu_clk dvdd avdd 0 clk_cmp clk_hv clk_hvb nodvdd level_up
xlu_up dvdd avdd 0 up up_hv up_hvb nodvdd level_up
xlu_dn dvdd avdd 0 dn dn_hv dn_hvb nodvdd level_up
xlu_rst dvdd avdd 0 rst rst_hv rst_hvb nodvdd level_up
xlu_pre dvdd avdd 0 pre pre_hv pre_hvb nodvdd level_up
xw_nodvdd nodvdd 0 cparasitic c=30f
xw_clk clk_hv 0 cparasitic c=30f
xw_up up_hv 0 cparasitic c=20f
xw_dn dn_hv 0 cparasitic c=20f
xw_rst rst_hv 0 cparasitic c=15f
xw_pre pre_hv 0 cparasitic c=10f
xw_pre_hvb pre_hvb 0 cparasitic c=3f

.save v(avdd) v(dvdd) v(nodvdd) v(clk_hv) v(up_hv) v(dn_hv) v(rst_hv) v(pre_hv) v(pre_hvb)
.control
tran 20n 66u 0 20n uic
* the window: from avdd at 90% of its final value until dvdd starts to rise
let avdd_90 = 0.9*v(avdd)[length(v(avdd))-1]
meas tran t_avdd when v(avdd)=avdd_90 rise=1
let hi_clk = vecmax(v(clk_hv))
meas tran max_clk max v(clk_hv) from=t_avdd to=60u
meas tran max_up max v(up_hv) from=t_avdd to=60u
meas tran max_dn max v(dn_hv) from=t_avdd to=60u
meas tran max_rst max v(rst_hv) from=t_avdd to=60u
meas tran max_pre max v(pre_hv) from=t_avdd to=60u
meas tran min_nodvdd min v(nodvdd) from=t_avdd to=60u
* over the whole ramp too (reported, not judged)
meas tran ramp_clk max v(clk_hv) from=0 to=t_avdd
meas tran ramp_up max v(up_hv) from=0 to=t_avdd
meas tran ramp_dn max v(dn_hv) from=0 to=t_avdd
meas tran ramp_rst max v(rst_hv) from=0 to=t_avdd
meas tran ramp_pre max v(pre_hv) from=0 to=t_avdd
* after dvdd: the detector releases and the clock passes at full swing
meas tran end_nodvdd avg v(nodvdd) from=63u to=64u
meas tran clk_hv_max_on max v(clk_hv) from=64u to=66u
meas tran clk_hv_min_on min v(clk_hv) from=64.2u to=66u
meas tran pre_hvb_on min v(pre_hvb) from=64.6u to=65u
let m1 = (max_clk + max_up + abs(max_clk - max_up))/2
let m2 = (max_dn + max_rst + abs(max_dn - max_rst))/2
let m3 = (m1 + m2 + abs(m1 - m2))/2
let out_max_v = (m3 + max_pre + abs(m3 - max_pre))/2
let r1 = (ramp_clk + ramp_up + abs(ramp_clk - ramp_up))/2
let r2 = (ramp_dn + ramp_rst + abs(ramp_dn - ramp_rst))/2
let r3 = (r1 + r2 + abs(r1 - r2))/2
let ramp_out_max_v = (r3 + ramp_pre + abs(r3 - ramp_pre))/2
let avdd_90_us = t_avdd*1e6
echo "out_max_v = $&out_max_v"
echo "ramp_out_max_v = $&ramp_out_max_v"
echo "avdd_90_us = $&avdd_90_us"
echo "nodvdd_min_v = $&min_nodvdd"
echo "nodvdd_after_v = $&end_nodvdd"
echo "clk_hv_high_v = $&clk_hv_max_on"
echo "clk_hv_low_v = $&clk_hv_min_on"
echo "pre_hvb_low_v = $&pre_hvb_on"
.endc
.end
