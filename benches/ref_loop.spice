felsic-ion ref_loop: reference V-to-I loop gain by Tian's method, broken at the OTA output
* vref through 1 kohm as in the core; bias from the bias block with the other blocks' diode loads;
* isink held at vcm; trim code 16

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vbench bench_ref 0 0.5
rbench bench_ref vref 1k
xbias avdd 0 vcm ready ib_ota ib_cmp ib_dump ib_ref bias
xload_ota ib_ota ib_ota avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_cmp ib_cmp ib_cmp avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_dump ib_dump ib_dump avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
vt0 trim0 0 0
vt1 trim1 0 0
vt2 trim2 0 0
vt3 trim3 0 0
vt4 trim4 0 {dvdd}
vsink isink 0 1.5
xref avdd 0 dvdd vref trim0 trim1 trim2 trim3 trim4 isink ib_ref ota_out pass_gate reference

* LOOP BREAK
vprobe ota_out pass_gate dc 0 ac 1
iprobe 0 pass_gate dc 0 ac 0

.control
op
let vsd = abs(@n.xref.xminput_feedback.nsg13_hv_pmos[vds])
let vdsat = abs(@n.xref.xminput_feedback.nsg13_hv_pmos[vdss])
let headroom_v = vsd - vdsat
let isink_na = -i(vsink)*1e9
let idd_ua = -i(vavdd)*1e6
echo "headroom_v = $&headroom_v"
echo "isink_na = $&isink_na"
echo "idd_ua = $&idd_ua"

ac dec 20 10 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 10 1g
let tv = -ac1.v(ota_out)/ac1.v(pass_gate)
let ti = -ac2.i(vprobe)/(1 + ac2.i(vprobe))
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = 180/pi*cph(loop)
let dc_gain_db = 20*log10(loop_mag[0])
meas ac unity_hz when loop_mag=1 fall=1
meas ac phase_deg find loop_deg at=unity_hz
let pm_deg = 180 + phase_deg
echo "dc_gain_db = $&dc_gain_db"
echo "pm_deg = $&pm_deg"
.endc
.end
