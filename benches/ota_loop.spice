felsic-ion ota_loop: integrator loop gain by Tian's method, broken at the OTA output
.include $ROOT/benches/isfet.spice

* SUPPLY AND BIAS
* The bias block at the corner biases the OTA, the comparator and the dump buffer and gives vcm; the
* reference's bias output goes into a diode-connected pMOS as its block's input. The supply ramps
* over 10 us for the transient that gives the idle current; its dc value serves the operating points.
vdd avdd 0 dc {vdd} pwl(0 0 10u {vdd})
xbias avdd 0 vcm ready ib ib_cmp ib_dump ib_ref bias
xload_ref ib_ref ib_ref avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xw_vcm vcm 0 cparasitic c=60f

* AMPLIFIER
xota avdd 0 vcm sum ota_out ib integrator_ota

* LOOP BREAK
vinj vint ota_out dc 0 ac 0
iinj 0 vint dc 0 ac 0

* INTEGRATOR AND ITS LOADS
* Cint with its top plate on sum; the steering cell with the sensor on iin and a 57.5 nA sink on
* isink, dump from the dump buffer, which follows sum and loads it with its input gate, as in the
* core; the comparator on vint; wire loads as in the core.
xcint sum vint cap_cmim w=46.15u l=46.15u m=1
xsteer avdd 0 iin isink sum dump vint up dn rst pre vref steering
xdump avdd 0 sum dump ib_dump dump_buffer
xw_dump dump 0 cparasitic c=30f
vvref vref 0 dc 0.5
xsensor iin sensor_gate avdd isfet
vsensor_gate sensor_gate 0 {vdd}
isink isink 0 0
xcmp avdd 0 vint vcm avdd cmp_out ib_cmp comparator
xw_sum sum 0 cparasitic c=30f
xw_vint vint 0 cparasitic c=40f
xw_iin iin 0 cparasitic c=20f
xw_isink isink 0 cparasitic c=20f
* steering controls at avdd levels, set for each state below; pre is high whenever up is low, so the
* pedestal capacitor's plates sit on dump and avss as after a precharge (with pre low as well they
* would float, and an operating point of a mismatch sample failed on them)
vup up 0 dc 0
vdn dn 0 dc 0
bpre pre 0 v=v(avdd) - v(up)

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
* The bias block's beta multiplier has a zero-current solution as well, which the reset state's
* operating point found without these starting values (vcm at 0.21 V); vcm_dev_mv below fails the
* bench should an operating point leave the bias off.
.nodeset v(vcm)=1.5 v(xbias.bias_n)=0.6 v(xbias.multiplier_gate)=0.6 v(xbias.bias_p)={vdd-0.96}
+ v(ib)={vdd-0.92}
* Nodes that only hold charge in operation (latch and gate stacks) get 1e11 ohm so that the
* operating point has one solution; 15 pA at sum against the 57.5 nA of run-down. With 1e12 ohm and
* the comparator's extraction, the run-up state's operating point failed at tt (doc/design-notes.md).
.option rshunt=1e11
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
let vcm_state = vector(4)
let avdd_level = @vdd[dc]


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
    * up in run-up, dn in run-down, rst in reset, none of them when idle
    alter vup dc = 0
    alter vdn dc = 0
    alter vrst dc = 0
    if k = 0
      alter vup dc = $&avdd_level
    end
    if k = 1
      alter vdn dc = $&avdd_level
    end
    if k = 3
      alter vrst dc = $&avdd_level
    end
    op
    let vop_state[slot] = v(vint) - v(vcm)
    if pass = 0
      let vcm_state[k] = v(vcm)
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
let vcm_op = vcm_state[2]
echo vcm_op = $&vcm_op
echo pm_runup = $&pm_runup
echo pm_rundown = $&pm_rundown
echo pm_idle = $&pm_idle
echo pm_reset = $&pm_reset
echo ugf_runup = $&ugf_runup
echo ugf_reset = $&ugf_reset
echo a0_db = $&a0_db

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
  let offset = abs(vop_state[k]) * 1e3
  if offset > vint_offset_mv
    let vint_offset_mv = offset
  end
  let k = k + 1
end
echo vint_offset_mv = $&vint_offset_mv
let vcm_dev_mv = 0
let k = 0
repeat 4
  let dev = abs(vcm_state[k] - 1.5) * 1e3
  if dev > vcm_dev_mv
    let vcm_dev_mv = dev
  end
  let k = k + 1
end
echo vcm_dev_mv = $&vcm_dev_mv
echo pm_deg = $&pm_deg
echo ugf_hz = $&ugf_hz
echo vint_minus_vcm_v = $&vint_op
* IDLE CURRENT from a transient: the supply ramps from zero in the idle state, so that every latch and
* the bias start from a defined state; mean over the last 5 us
tran 20n 40u 0 20n uic
meas tran idd_idle_tran avg i(vdd) from=35u to=40u
meas tran vcm_tran avg v(vcm) from=35u to=40u
let idd_idle = -idd_idle_tran
echo idd_idle = $&idd_idle
echo vcm_tran = $&vcm_tran
.endc
.end
