* ISFET bench model: an sg13_hv pMOS on a supply of its own. The gate stands for the sensor's
* threshold, which moves 30 mV/pH: vgate = vg0 - 0.03 (pH - 7).
.subckt isfet drain gate supply
* W/L 1u/4u: 20 to 200 nA in moderate inversion with the drain at vcm
xm drain gate supply supply sg13_hv_pmos w=1u l=4u ng=1 m=1
* 0.5 pF: the largest sensor and lead capacitance the macro is specified for
xc drain supply cap_cmim w=18.26u l=18.26u m=1
.ends isfet
