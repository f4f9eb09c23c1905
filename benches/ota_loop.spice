felsic-ion ota_loop: integrator loop gain by Tian's method, broken at the OTA output
.include $ROOT/benches/isfet.spice
.param vcm_v=1.5 ib_v=1u

* SUPPLY AND BIAS
vdd avdd 0 {vdd}
vcm vcm 0 {vcm_v}
ibias ib 0 {ib_v}
icmp_bias ib_cmp 0 1u

* AMPLIFIER
xota avdd 0 vcm sum ota_out ib integrator_ota

* LOOP BREAK
vinj vint ota_out dc 0 ac 0
iinj 0 vint dc 0 ac 0

* INTEGRATOR AND ITS LOADS
* Cint with its top plate on sum; the steering cell with the sensor on iin and a 57.5 nA sink on
* isink, dump held at vcm; the comparator on vint; wire loads as in the core.
xcint sum vint cap_cmim w=46.15u l=46.15u m=1
xsteer avdd 0 iin isink sum vcm vint up dn rst preb steering
xsensor iin sensor_gate avdd isfet
vsensor_gate sensor_gate 0 {vdd}
isink isink 0 0
xcmp avdd 0 vint vcm avdd cmp_out ib_cmp comparator
xw_sum sum 0 cparasitic c=30f
xw_vint vint 0 cparasitic c=40f
xw_iin iin 0 cparasitic c=20f
xw_isink isink 0 cparasitic c=20f
vup up 0 0
vdn dn 0 0
vpreb preb 0 0

* STATE CURRENT AT SUM
* 180 nA in run-up (90% of full scale), 57.5 nA out of sum in run-down, none when idle or in reset
isensor 0 sum dc 0

* DC PATH ACROSS CINT
* 1e9 H is open above a few Hz and holds vint at vcm for the operating point; the state's current
* at sum returns through it, as it does through Cint in operation. A second path, switched in by
* rdouble_open, shows that the margin does not depend on it.
ldc sum path_mid 1e9
ldc_double sum path_extra 1e9
rdouble_open path_extra path_mid 1e15
vshift path_mid vint dc 0
vrst rst 0 dc 0

* The loop holds vint at vcm; the nodeset starts Newton there.
.nodeset v(vint)=1.5 v(sum)=1.5 v(ota_out)=1.5 v(path_mid)=1.5
* Nodes that only hold charge in operation (latch and gate stacks) get 1e12 ohm so that the
* operating point has one solution; 1.5 pA at sum against the 57.5 nA of run-down.
.option rshunt=1e12
.control
* states: run-up, run-down, idle, reset
let isum_state = vector(4)
let isum_state[0] = 180e-9
let isum_state[1] = -57.5e-9
let isum_state[2] = 0
let isum_state[3] = 0
let pm_state = vector(8)
let ugf_state = vector(8)
let vop_state = vector(8)
let a0_state = vector(4)
let idd_state = vector(4)
let avdd_level = @vdd[dc]
let vcm_level = @vcm[dc]

* second pass doubles the DC path
let pass = 0
repeat 2
  if pass = 1
    alter rdouble_open = 1e-3
  else
    alter rdouble_open = 1e15
  end
  let k = 0
  repeat 4
    let slot = 4 * pass + k
    let isensor_dc = isum_state[k]
    alter isensor dc = $&isensor_dc
    if k = 3
      alter vrst dc = $&avdd_level
    else
      alter vrst dc = 0
    end
    op
    let vop_state[slot] = v(vint)
    if pass = 0
      let idd_state[k] = -i(vdd)
    end
    alter @vinj[acmag] = 1
    alter @iinj[acmag] = 0
    ac dec 20 1e-3 1e9
    set voltage_run = $curplot
    alter @vinj[acmag] = 0
    alter @iinj[acmag] = 1
    ac dec 20 1e-3 1e9
    set current_run = $curplot
    let tv = -{$voltage_run}.v(ota_out) / {$voltage_run}.v(vint)
    let ti = {$current_run}.i(vinj) / (1 - {$current_run}.i(vinj))
    let loop = (tv * ti - 1) / (tv + ti + 2)
    let loop_db = db(loop)
    let loop_phase = ph(loop) * 180 / pi
    meas ac ugf when loop_db = 0 fall=1
    meas ac phase_ugf find loop_phase at=ugf
    let pm_state[slot] = 180 + phase_ugf
    let ugf_state[slot] = ugf
    if pass = 0
      let a0_state[k] = loop_db[0]
    end
    destroy $voltage_run $current_run
    let k = k + 1
  end
  let pass = pass + 1
end

* PER STATE
let pm_runup = pm_state[0]
let pm_rundown = pm_state[1]
let pm_idle = pm_state[2]
let pm_reset = pm_state[3]
let ugf_runup = ugf_state[0]
let ugf_reset = ugf_state[3]
let a0_db = a0_state[2]
let idd_idle = idd_state[2]
echo pm_runup = $&pm_runup
echo pm_rundown = $&pm_rundown
echo pm_idle = $&pm_idle
echo pm_reset = $&pm_reset
echo ugf_runup = $&ugf_runup
echo ugf_reset = $&ugf_reset
echo a0_db = $&a0_db
echo idd_idle = $&idd_idle

* DC PATH DOUBLED
let pm_shift = 0
let k = 0
repeat 4
  let shift = abs(pm_state[4 + k] - pm_state[k])
  if shift > pm_shift
    let pm_shift = shift
  end
  let k = k + 1
end
echo pm_shift_deg = $&pm_shift

* WORST STATE
let worst = 0
let k = 1
repeat 3
  if pm_state[k] < pm_state[worst]
    let worst = k
  end
  let k = k + 1
end
let pm_deg = pm_state[worst]
let ugf_hz = ugf_state[worst]
let vint_op = vop_state[worst]
let vint_offset_mv = 0
let k = 0
repeat 4
  let offset = abs(vop_state[k] - vcm_level) * 1e3
  if offset > vint_offset_mv
    let vint_offset_mv = offset
  end
  let k = k + 1
end
echo vint_offset_mv = $&vint_offset_mv
echo pm_deg = $&pm_deg
echo ugf_hz = $&ugf_hz
echo vint_op = $&vint_op
.endc
.end
