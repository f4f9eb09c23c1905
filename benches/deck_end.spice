* DECK END: a channel deck judges the conversions that its valid pulses read out and needs nothing
* after the last of them. This counts valid's falling edges and ramps after_valid1 and after_valid2
* from 0 to 1 V over 1 us from the fall of the first and of the second pulse. A deck that judges N
* pulses saves v(after_validN) and ends with `stop when v(after_validN) > 0.5`, 0.5 us after that
* fall: one clock after the following run-up has begun, whatever the corner, temperature or sample;
* its .tran end is only a cap. Bench logic alone: it reads valid and drives no net of the channel.
aend_in [valid] [end_valid] end_bridge
.model end_bridge adc_bridge (in_low={dvdd/2} in_high={dvdd/2})
aend_inv end_valid end_valid_n end_invert
.model end_invert d_inverter (rise_delay=1n fall_delay=1n)
* a two-bit counter of valid's falls: end0 toggles on each fall, end1 on each fall of end0
aend0 end_one end_valid_n end_zero end_zero end0 end0_n end_toggle
aend1 end_one end0_n end_zero end_zero end1 end1_n end_toggle
.model end_toggle d_tff (clk_delay=1n set_delay=1n reset_delay=1n rise_delay=1n fall_delay=1n)
aend_one end_one end_high
.model end_high d_pullup
aend_zero end_zero end_low
.model end_low d_pulldown
* one fall: end0 alone; two: end1
aend_first [end0 end1_n] end_first end_and
.model end_and d_and (rise_delay=1n fall_delay=1n)
aend_out [end_first end1] [after_valid1 after_valid2] end_dac
.model end_dac dac_bridge (out_low=0 out_high=1 t_rise=1u t_fall=1u)
