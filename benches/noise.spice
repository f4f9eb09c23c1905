felsic-ion noise: input-referred noise of a conversion, an estimate from .noise
.include $ROOT/benches/isfet.spice
* ngspice has no periodic noise analysis and its devices are silent in a transient, so this is an
* estimate: .noise spectra at the operating point of the held state, which noise_post.py weights
* with the time windows of a full-scale conversion and prints as an estimate. The sensor's own
* noise and the bench's vref are the source's, and stay out.

* SUPPLIES
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
vbench bench_ref 0 dc 0.5 ac 0

* INTEGRATOR AS IN THE CORE
* Bias, OTA, Cint, steering, dump buffer, reference and comparator as wired in the core, with its
* wire loads; vref through 1 kohm, trim code 16.
xbias avdd 0 vcm ready ib_ota ib_cmp ib_dump ib_ref bias
xota avdd 0 vcm sum vint ib_ota integrator_ota
xcint sum vint cap_cmim w=46.15u l=46.15u m=1
xcmp avdd 0 cmp_inp vcm avdd cmp_out ib_cmp comparator
xdump avdd 0 sum dump ib_dump dump_buffer
rbench bench_ref vref 1k
xref avdd 0 dvdd vref 0 0 0 0 dvdd isink ib_ref ref_gate ref_gate reference
xsteer avdd 0 iin isink sum dump vint up dn rst pre vref steering
xsensor iin sensor_gate avdd isfet
vsensor_gate sensor_gate 0 {vdd}
xw_sum sum 0 cparasitic c=30f
xw_vint vint 0 cparasitic c=40f
xw_vcm vcm 0 cparasitic c=60f
xw_dump dump 0 cparasitic c=30f
xw_isink isink 0 cparasitic c=20f
xw_iin iin 0 cparasitic c=20f

* Held state between conversions: sensor and sink on dump, reset open, pedestal precharged. The
* sink's noise is taken on its own below, so it is kept off sum here. The comparator's clock is held
* high, so its latch is in precharge and its preamplifier is live.
vup up 0 0
vdn dn 0 0
vrst rst 0 0
vpre pre 0 {vdd}

* NOISE INPUTS
* A test current into sum gives the transimpedance 1/(2 pi f Cint) and so Cint at the corner; a
* 0 V source in series with the comparator's input gives the preamplifier's gain.
itest 0 sum dc 0 ac 1
vcmp_test cmp_inp vint dc 0 ac 0

* DC PATH ACROSS CINT
* 1e12 H holds vint at vcm for the operating point and is open above 0.1 Hz, an order below the
* lowest frequency analysed, so that the integrator stays an integrator over the whole sweep.
ldc sum vint 1e12

* REFERENCE SINK ON AN AMMETER
* A copy of the reference with a bias block of its own, the OTA's and dump buffer's outputs on
* diode loads as in ref_loop; the sink is held at 1.5 V and its current read as a voltage, 1 V per nA.
xbias_meter avdd 0 meter_vcm meter_ready meter_ib_ota meter_ib_cmp meter_ib_dump meter_ib_ref bias
xload_ota meter_ib_ota meter_ib_ota avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
xload_dump meter_ib_dump meter_ib_dump avdd avdd sg13_hv_pmos w=2u l=4u ng=1 m=1
rbench_meter bench_ref meter_vref 1k
xref_meter avdd 0 dvdd meter_vref 0 0 0 0 dvdd meter_isink meter_ib_ref meter_gate meter_gate
+ reference
vsink meter_isink 0 1.5
hsink sink_volts 0 vsink 1e9

* COMPARATOR ON A QUIET INPUT
* The second bias block's comparator output and vcm, with both inputs on vcm, so that vcm's own
* noise is common mode; the test source is in series with inp.
vquiet_test quiet_inp meter_vcm dc 0 ac 0
xcmp_quiet avdd 0 quiet_inp meter_vcm avdd quiet_out meter_ib_cmp comparator

* RPPD CHECK
* The reference's 500 kohm set resistor alone, on 1 uA: its noise must be 4kTR in .noise.
irppd 0 rppd_top dc 1u ac 0
xrppd rppd_top 0 0 rppd w=5e-07 l=9.663e-05 m=1 b=9

.nodeset v(vint)=1.5 v(sum)=1.5 v(vcm)=1.5 v(dump)=1.5
* Latch and gate-stack nodes hold only charge in operation; 1e12 ohm gives the operating point one
* solution and adds 0.13 fA/rtHz at sum.
.option rshunt=1e12

.control
set sqrnoise
set filetype=ascii
set wr_singlescale
set wr_vecnames
set wr_onlyvecnames
op
let vint_offset_mv = (v(vint) - v(vcm))*1e3
let sink_na = -i(vsink)*1e9
let rppd_ohm = v(rppd_top)/1e-6
echo "vint_offset_mv = $&vint_offset_mv"
echo "sink_na = $&sink_na"
wrdata operating_point.txt rppd_ohm vint_offset_mv sink_na

* Each run also writes every device's noise integrated over the sweep, so that the post can refuse
* a negative or nan part (a fully-on switch can give one).

* integrator at vint against vcm
noise v(vint, vcm) itest dec 20 1 1g 1
write integrator_parts.raw
setplot previous
wrdata integrator_noise.txt onoise_spectrum inoise_spectrum

* dump against sum, which the sensor's capacitance carries into sum at each run-up
noise v(dump, sum) itest dec 20 1 1g 1
write dump_parts.raw
setplot previous
wrdata dump_noise.txt onoise_spectrum

* reference sink current
alter itest acmag=0
alter vbench acmag=1
noise v(sink_volts) vbench dec 20 1 1g 1
write reference_parts.raw
setplot previous
wrdata reference_noise.txt onoise_spectrum
alter vbench acmag=0

* comparator preamplifier
alter vquiet_test acmag=1
noise v(xcmp_quiet.preamp_p, xcmp_quiet.preamp_n) vquiet_test dec 20 1 1g 1
write comparator_parts.raw
setplot previous
wrdata comparator_noise.txt onoise_spectrum inoise_spectrum
alter vquiet_test acmag=0

* rppd alone
alter irppd acmag=1
noise v(rppd_top) irppd dec 20 1 1g
setplot previous
wrdata rppd_noise.txt onoise_spectrum
.endc
.end
