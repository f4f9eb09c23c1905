felsic-ion dump_loop: the dump buffer's loop gain, from its response as a follower
.include $ROOT/benches/isfet.spice
* The buffer's output drives its own inverting input inside the cell, so the loop cannot be broken
* from outside it. For a follower whose amplifier answers to in - out, the closed-loop response
* H = v(dump)/v(in) gives the loop gain T = H/(1 - H); the input pair's common-mode gain, which this
* leaves out, is tens of dB below the differential gain up to the unity-gain frequency. The margin
* is read in idle (sensor and sink both on dump), run-up (sink on dump) and run-down (sensor on dump).
* Against Tian's method on a copy of the cell with the feedback gate split out, idle at tt: 88.1
* degrees here, 86.0 there.

* SUPPLY, BIAS AND INPUT
vdd avdd 0 {vdd}
vcm vcm 0 dc 1.5 ac 1
ibias ib 0 1u

* BUFFER
xdump avdd 0 vcm dump ib dump_buffer

* ITS LOAD: the steering cell with the sensor on iin at full scale and a 50 nA sink on isink; sum
* and vint held by the integrator's loop, a source here; the core's wire loads
xsteer avdd 0 iin isink sum dump vint up dn rst pre vref steering
vvref vref 0 0.5
xsensor iin sensor_gate avdd isfet
xsensor_replica sensor_gate sensor_gate avdd isfet
isensor_replica sensor_gate 0 200n
isink isink 0 50n
vsum sum 0 1.5
vvint vint 0 1.5
xw_dump dump 0 cparasitic c=30f
xw_iin iin 0 cparasitic c=20f
xw_isink isink 0 cparasitic c=20f
vup up 0 0
vdn dn 0 0
vrst rst 0 0
* pre high whenever up is low: the pedestal capacitor's plates on dump and avss, not floating
bpre pre 0 v=v(avdd) - v(up)

.control
let avdd_level = @vdd[dc]
* states: idle, run-up, run-down
let up_state = vector(3)
let dn_state = vector(3)
let up_state[1] = avdd_level
let dn_state[2] = avdd_level
let pm_state = vector(3)
let ugf_state = vector(3)
let offset_state = vector(3)
let k = 0
repeat 3
  let up_level = up_state[k]
  let dn_level = dn_state[k]
  alter vup dc = $&up_level
  alter vdn dc = $&dn_level
  op
  let offset_state[k] = (v(dump) - v(vcm)) * 1e3
  ac dec 20 1e2 1e9
  let h = v(dump) / v(vcm)
  let loop = h / (1 - h)
  let loop_db = db(loop)
  let loop_phase = ph(loop) * 180 / pi
  meas ac ugf when loop_db = 0 fall=1
  meas ac phase_ugf find loop_phase at=ugf
  let pm_state[k] = 180 + phase_ugf
  let ugf_state[k] = ugf
  let a_low = loop_db[0]
  echo a_low_db = $&a_low
  destroy
  let k = k + 1
end
let pm_idle = pm_state[0]
let pm_runup = pm_state[1]
let pm_rundown = pm_state[2]
echo pm_idle = $&pm_idle
echo pm_runup = $&pm_runup
echo pm_rundown = $&pm_rundown
let worst = 0
let k = 1
repeat 2
  if pm_state[k] < pm_state[worst]
    let worst = k
  end
  let k = k + 1
end
let pm_deg = pm_state[worst]
let ugf_hz = ugf_state[worst]
echo pm_deg = $&pm_deg
echo ugf_hz = $&ugf_hz
let offset_mv = offset_state[0]
echo dump_offset_idle_mv = $&offset_mv
.endc
.end
