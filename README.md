# felsic-ion

felsic-ion is a hard macro for IHP SG13G2 that converts the drain current of an ISFET pH sensor
(0 to 200 nA) into an 8-bit code by current-input dual-slope integration. The sensor charges a
3.2 pF integrator for 64 clocks, then a trimmed 50 nA reference discharges it while the controller
counts clocks, so the code is 64·Iin/Iref, clipped at 255, and the integrating capacitor and the
clock cancel. The integrator is never reset between conversions: each run-up starts where the last
run-down stopped, so the comparator's offset cancels and the residue carries into the next code.
The analog blocks run from a 3.0 to 3.6 V supply on sg13_hv devices, the controller from 1.08 to
1.32 V, over -40 to 85 C, with a 4 MHz clock and a 0.5 V reference voltage.

```
 vref 0.5 V ──► reference ── isink 50 nA ──────────┐          avdd 3.0-3.6 V (sg13_hv)
 trim[4:0] ───► (5T OTA, 500k rppd, 20:1, trim)    │          dvdd 1.08-1.32 V
                                                   ▼
 iin ──────────────────────────────────► steering ──► sum ──┬──||── Cint 3.2 pF cap_cmim ──┬── vint
 (ISFET drain)                           │  ▲ ▲ ▲ ▲         └─(-) integrator_ota (+)── vcm │
                               dump ◄────┘  │ │ │ │               out ───────────────────┘
                                 ▲          │ │ │ │ up dn rst pre (3.3 V)       vint ──► comparator(+)
                         dump_buffer        level_up x4                        vcm ───► comparator(-)
                                 ▲              ▲                               clk_hv ─┘     │ cmp (3.3 V)
 bias: beta multiplier ── vcm 1.5 V ────────────┼──────────────── level_up ◄── clk        level_down x2
       + start-up, bias currents, ready ────────┼─────────────────────────────────────────┤ cmp, ready (1.2 V)
                                                └──── controller (SystemVerilog) ◄────────┘
                                                      clk rst_n run ─► code[7:0] valid ovr
```

## Results

Every figure below is from the schematic (transistor-level netlists of the xschem leaves, no
layout yet), from `signoff sim signoff/felsic_ion.toml BENCH --corner CORNER` runs of this release's
benches and configuration, at the corner named. CI's `signoff run` repeats them.

| row of the specification | limit | figure | corner | source |
|---|---|---|---|---|
| conversion: mean code of two conversions minus 64 Iin/Iref, at 10% and 90% | ±1.5 LSB | +0.14, +0.56 / +0.38, +0.54 / +0.24, +0.27 | tt / ss_cold / ff_hot | convert bench, schematic |
| analog supply current, mean over a conversion at 50%, sensor excluded | ≤ 60 uA | 31.7 uA | tt | idd bench, schematic |
| integrator loop phase margin, worst of run-up, run-down, idle, reset | ≥ 60° | 93.0 / 103.0 / 84.1 | tt / ss_cold / ff_hot | ota_loop bench, schematic |
| reference loop phase margin | ≥ 45° | 68.9 / 70.0 / 67.0 | tt / ss_cold / ff_hot | ref_loop bench, schematic |
| bias settled to 1% after a 10 us ramp | ≤ 20 us | 4.5 / 11.7 / 0.7 | tt / ss_cold / ff_hot | startup bench, schematic |

The convert run at tt read codes 25.5 and 228.5 (pair means) against 25.36 and 227.94 from the
measured sensor currents (20.06 nA and 180.31 nA) and the replica's 50.63 nA. Its fractional codes
lie 0.31 to 0.37 LSB above 64 Iin/Iref at both levels, which is the designed pedestal and the
make-before-break overlap, an offset that cancels in the gain. Rows not listed here are open, each
with its reason, in signoff/pending: the zero code and the pedestal (nominal zero runs read code 0
at ss_cold and ff_hot, and a pedestal of 0.32 and 0.34 LSB; the nominal run at tt stopped with
'timestep too small') are not met yet in every mismatch sample; gain, drift, the model,
the logic bench and the flow come with later releases.

CPU time of one run of each bench (single-threaded ngspice, wall time of the run on an otherwise
shared 8-core machine): convert about 30 min, zero about 12 min, idd about 15 min, ota_loop 30 s,
ref_loop 10 s, startup 20 s. A whole `signoff run` takes about 100 minutes on 8 cores, most of it the
30 mismatch runs of the zero bench and the three convert runs, against the 30 minutes that CI aims
at; the figures above come from `signoff sim` runs of the same benches and configuration.

## Use

A conversion at typical (the whole channel in transistors, the controller cosimulated through
d_cosim with Verilator):

    make convert

The tests of the project's own measurement code:

    make test

The project needs these tools on the PATH: ngspice 45 (with d_cosim), xschem, Verilator, Python 3
with numpy, scipy and pytest, and `signoff`, the sign-off command of this machine. `signoff run
signoff/felsic_ion.toml` judges every row of the specification; its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of
open items, signoff/pending, which CI prints. The IHP SG13G2 kit is read from $PDK_ROOT.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, netlisted by `make` into build/ |
| spice/ | the core netlist (hand-written) and the controller's cosimulation wrapper |
| rtl/ | the controller in SystemVerilog and its d_cosim wrapper |
| benches/ | ngspice decks, the ISFET bench model and the post-processing of channel runs |
| felsic_ion/ | the fractional-code measurement and table reader (Python) |
| tests/ | pytest tests of the measurement code |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| docs/ | design notes and the design review table |
