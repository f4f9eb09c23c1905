felsic-ion trim search: the reference alone at every trim code
* Iref of the reference alone for each of the 32 codes, printed as "trim_search CODE AMPERES"
* lines, and the current of a copy of its resistor at 0.5 V as "trim_resistor AMPERES";
* felsic_ion.trim_search reads them and takes the code nearest 50 nA. Bench trim_range runs it with
* mismatch at each process corner (27 C); benches/gain.py runs it at 27 C as the stand-in for the
* trim tool until that exists.

vavdd avdd 0 {vdd}
vdvdd dvdd 0 {dvdd}
* vref from the bench through 1 kohm, as in the channel
vvref vref_src 0 0.5
rvref vref_src vref 1k
* the trim pins, stepped by the control lines
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
xref avdd 0 dvdd vref trim0 trim1 trim2 trim3 trim4 isink ib ota_out ota_out reference
* the OTA's tail current, as the bias block gives it
iib ib 0 1u
* the sink held at vcm, where the integrator holds sum, through an ammeter
vsink isink 0 1.5

* a copy of the reference's resistor at the ideal 0.5 V: I_R, from which the ideal I0 follows
vrcopy rcopy 0 0.5
xrcopy rcopy 0 0 rppd w=5e-07 l=9.663e-05 m=1 b=9

.control
let logic_high = @vdvdd[dc]
let code = 0
repeat 32
  let rest = code
  let bit = 0
  repeat 5
    let level = (rest - 2 * floor(rest / 2)) * logic_high
    alter vtrim$&bit dc = $&level
    let rest = floor(rest / 2)
    let bit = bit + 1
  end
  op
  let iref = -i(vsink)
  echo "trim_search $&code $&iref"
  let code = code + 1
end
* the resistor copy's current, read from the last operating point
let ir = -i(vrcopy)
echo "trim_resistor $&ir"
.endc
.end
