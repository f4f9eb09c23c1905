felsic-ion ota_dc_gain: open-loop DC gain of the integrator OTA alone, loaded as in the core
.param vcm_v=1.5 ib_v=1u

* SUPPLY AND BIAS
* The bias block sinks 1 uA out of ib (Msink_ota, twice Mdiode at 0.5 uA); inp sits at vcm.
vdd avdd 0 {vdd}
vcm vcm 0 {vcm_v}
ibias ib 0 {ib_v}

* AMPLIFIER
xota avdd 0 vcm inn out ib integrator_ota

* LOADS AS IN THE CORE
* Cint (3.2 pF, top plate on sum = inn) and the wire loads of sum and vint
xcint inn out cap_cmim w=46.15u l=46.15u m=1
xw_sum inn 0 cparasitic c=30f
xw_vint out 0 cparasitic c=40f

* DC FEEDBACK, OPEN AT AC
* 1e12 H from out to inn holds out at vcm for the operating point and is 6e9 ohm at 1 mHz;
* 1 F from vtest drives inn at AC. With 1e14 H the extraction at tt read the same 112.642 dB, so
* the path does not load out.
lfb out inn 1e12
cin vtest inn 1
vtest vtest 0 dc 0 ac 1

.nodeset v(out)=1.5 v(inn)=1.5
.control
op
let vout_op = v(out)
echo vout_op = $&vout_op
* A0 = |v(out)/v(inn)| at 1 mHz, far below the dominant pole, with inp at AC ground
ac lin 1 1e-3 1e-3
let a0 = abs(v(out) / v(inn))
let ota_dc_gain_db = db(a0)
echo ota_dc_gain_db = $&ota_dc_gain_db
.endc
.end
