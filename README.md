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
 bias: beta multiplier ── vcm 1.5 V ────────────┼──────── level_up ◄── lgcp ◄── clk     level_down x2
       + start-up, bias currents, ready ────────┼──────────────────────────── ▲ cmp_en ───┤ cmp, ready (1.2 V)
 dvdd_detect ── nodvdd: one pull-down ──► each level_up                     │            │
                                                └──── controller (SystemVerilog) ◄────────┘
                                                      clk rst_n run ─► code[7:0] valid ovr
```

The comparator is clocked only in the clocks whose decision the controller reads: the last run-up
clock and every run-down clock. The controller decodes cmp_en two clocks ahead from its state and dn,
and the kit's latch-based clock gate sg13g2_lgcp_1 passes the clock to the comparator's level_up only
then; between decisions the comparator holds its last one statically. One dvdd-present detector
(xschem/dvdd_detect.sch) holds every level_up's output low while dvdd is absent.

## Results

Every figure below comes from the schematic (transistor-level netlists of the xschem leaves; the
drawn OTA and comparator are judged on their extraction only in their own configurations), read
from `signoff run` of each configuration in a clean clone of commit 133a8d3, run by
../shared/ci-clean-clone as CI runs it (.ci/run: 47 minutes on 8 cores). The commits after it change documents, the open-items list,
requirements.txt (matplotlib, for the plot) and the OTA's layout script (one procedure for a row's end
dummies and buses, with the same geometry).

| row | limit | figure | corner | source |
|---|---|---|---|---|
| conversion: mean code of two conversions minus 64 Iin/Iref, at 10% and 90% | ±1.5 LSB | +0.12, +0.53 / +0.42, +0.31 / +0.37, -0.05 | tt / ss_cold / ff_hot | convert bench, schematic |
| gain error, fractional codes at 10% and 90%, trim by a search of the reference alone | ±1.5% | run at ff_hot stopped, so no row figure | tt, ss_cold, ff_hot | gain bench, schematic; open (tool) |
| gain drift from the 27 C trim, -40 C and 85 C | ±4% | -0.83, +1.09 / -0.84, +1.12 / -0.95, +1.08 | tt / ss_cold / ff_hot | drift bench, schematic |
| zero code, zero input after zero input, 10 mismatch samples a corner | ≤ 2 LSB | 0 at tt and ss_cold, 0 or 1 at ff_hot, in the 28 runs that finished; 2 stopped | all three | zero bench, schematic; open (tool) |
| net charge of a zero-input conversion (own row, R3, S1) | 0.1 to 0.5 LSB | 0.27 to 0.39 (9 of 10 samples at tt; one stopped); ss_cold 0.26 to 0.40, ff_hot 0.30 to 0.55 (not judged) | tt | zero bench, schematic; open (tool) |
| analog supply current, mean over a conversion at 50% | ≤ 60 uA | run stopped at 14.95 us | tt | idd bench, schematic; open (tool) |
| integrator loop phase margin, worst of run-up, run-down, idle, reset | ≥ 60° | 91.7 / 93.7 / 88.7 | tt / ss_cold / ff_hot | ota_loop bench, schematic |
| vint from vcm, and vcm from 1.5 V, at the loop bench's operating points (own rows, R7, V6) | ≤ 50 mV, ≤ 100 mV | 0.10 to 0.21 mV; 9.6 to 54.4 mV | all three | ota_loop bench, schematic |
| reference loop phase margin | ≥ 45° | 68.9 / 70.0 / 67.0 | tt / ss_cold / ff_hot | ref_loop bench, schematic |
| bias settled to 1% after a 10 us ramp | ≤ 20 us | 4.5 / 11.7 / 0.7 | tt / ss_cold / ff_hot | startup bench, schematic |
| input-referred noise, an estimate from .noise (stretch) | ≤ 0.3 LSB rms | 0.092 to 0.099 | all three | noise bench, schematic |
| dump buffer loop phase margin (own row, R10) | ≥ 60° | 88.1 / 98.0 / 78.8 | tt / ss_cold / ff_hot | dump_loop bench, schematic |
| shifted outputs with dvdd absent 50 us after avdd; clock and pre shifted once dvdd is up (own rows, V2, W2) | ≤ 0.3 V; ≥ 2.7 V; ≤ 0.3 V | 2.1 to 3.4 uV; 3.02 V worst; -1.1 uV worst | all three | shifters bench, schematic |
| trim: code nearest 50 nA in 30 mismatch samples a corner, 27 C (own row, R6) | 1 to 30 | 3 to 27 | all three | trim_range bench, schematic |
| trim span: code 0 and code 31 against I0; largest step against I0 and against 50 nA (own rows, V5, W3) | -15.5 to -14.5%, 14.5 to 15.5%; ≤ 1.0%, ≤ 1.1% | -14.97 to -14.95%, +14.94 to +14.96%; 0.966%, 1.069% (ff_hot) | all three | trim_range bench, schematic |
| I0 against its ideal: systematic, and every mismatch sample (own rows, W6) | ±0.3%, ±3.0% | +0.02 to +0.16%; -1.24 to +1.59% (sigma 0.68%) | all three | trim_range bench, schematic |
| LU.b and wide-metal spacing on both drawn blocks (own rows) | ≤ 20 um; margin ≥ 0 | 6.2 and 2.8 um; margins 0.98 um and more | drawn geometry | layout_rules bench, layout |
| OTA open-loop DC gain (own row, signoff/integrator_ota.toml) | ≥ 80 dB | 112.6 / 114.2 / 110.6 | tt / ss_cold / ff_hot | ota_dc_gain bench, extracted |
| comparator decision for 1 mV with its level_down (own row, signoff/comparator.toml) | ≤ 80 ns | 10.5 / 11.8 / 10.3 | tt / ss_cold / ff_hot | cmp_decision bench, extracted |
| first valid code after a late avdd, and after an avdd dip (own rows, R4) | ±1.5 LSB | run stopped at 250.7 us | tt | power_up bench, schematic; open (tool) |

Both drawn blocks pass the kit's DRC with zero errors and match in LVS (signoff/integrator_ota.toml,
signoff/comparator.toml). The channel rows still simulate the two blocks' schematics: with either
extraction the ota_loop bench's operating points fall back to ngspice's transient op into the bias
block's zero-current state (signoff/pending, layout_keys_channel). The convert bench prints the
largest step of vcm at a decision edge during the 90% run-downs (design review V8): 0.63 / 0.22 /
0.89 mV at tt / ss_cold / ff_hot.

**Runs that stop.** In that sign-off run 5 of the 44 channel runs stopped with ngspice's 'timestep
too small' after a NaN in Newton's solution: two zero-bench samples (tt 8, ss_cold 7), the gain run
at ff_hot, the idd run and the power-up run. Three recorded attempts (runs/zero_stops_attempt1.txt
to attempt3.txt) and the evidence in doc/design-notes.md point at the simulator, so those rows stand
in signoff/pending as 'tool:' rows, and CI prints every zero-bench run's figures or stop beside the
sign-off.

![convert bench at ss_cold](doc/convert_ss_cold.png)

The plot (generated by benches/plot_convert.py from the convert run at ss_cold of that sign-off run,
schematic) shows the priming conversion, two conversions at 10% and the first at 90%: vint falls
during run-up (up), climbs back while dn is high, and holds just past the trip point, where the
next run-up starts; valid pulses once per conversion after priming.

**CPU.** Each ngspice run is single-threaded; the times below are each run's wall time in that
sign-off run, 8 runs at a time on 8 cores, so close to its CPU time (schematic).

| bench | runs | seconds a run | simulated clocks a run |
|---|---|---|---|
| zero | 30 (2 stopped) | 249 to 300 | 440 |
| convert | 3 | 1170 / 1225 / 1189 (tt / ss_cold / ff_hot) | 1140 |
| gain (trim search and channel) | 3 (1 stopped) | 627, 652 | 720 |
| drift (trim search and channel) | 6 | 607 to 667 | 720 |
| idd, power_up | 1 each | stopped after 36 s and 646 s | 580, 1060 |
| ota_loop, noise, shifters | 3 each | 8 to 41 | — |
| trim_range, ref_loop, startup, dump_loop | 93, 3, 3, 3 | 1 to 4 | — |

A clock at rest costs about 0.62 s (zero bench: 440 clocks, about 30 of them in run-down, in about
275 s) and a run-down clock about 1.5 s (convert at tt: 535 run-down clocks in the 795 s left after
its 605 other clocks), at tt on the schematic. The plan's budget of 12 CPU minutes a run is not met by
the convert runs (signoff/pending, cpu_budget). The whole .ci/run took 2806 s (47 minutes), against the 45 minutes of the plan and the 30 it aims at.

## Use

A conversion at typical (the whole channel in transistors, the controller cosimulated through
d_cosim with Verilator):

    make convert

The tests of the project's own measurement code:

    make test

`make test` first installs the Python packages that the project imports (requirements.txt: numpy,
scipy, pytest, klayout, matplotlib) for the user. The project needs these tools on the PATH: ngspice 45 (with
d_cosim), xschem, Verilator, Magic, Netgen, KLayout, Python 3, and `signoff`, the sign-off command of this machine. `signoff run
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
| layout/ | Magic Tcl scripts of the drawn blocks (integrator_ota, comparator), built by `make` into build/layout/, and the PNG renderer |
| felsic_ion/ | the fractional-code measurement, trim figures, layout-rule script (LU.b, wide-metal spacing) and stop tally (Python) |
| tests/ | pytest tests of the measurement code; tests/faults/ holds the planted faults |
| signoff/ | the sign-off configurations (channel, integrator_ota, comparator), the locked limits and the open items |
| runs/ | records of runs outside CI (stop counts) |
| doc/ | design notes, the design review table (design_review.rst), the crossings record and the plots |
