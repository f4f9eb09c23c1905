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

Every figure below was read from `signoff run` of each configuration in a clean clone of commit
d653635, run by ../shared/ci-clean-clone as CI runs it (.ci/run exited 0 in 1754 s, 29 minutes, on 8
cores). In the channel benches the drawn OTA and comparator are simulated from their extraction
(Magic, capacitance only) and every other block from its schematic (transistor-level netlists of the
xschem leaves), with method=trap; signoff's tables label such a mixed netlist "schematic". The
commits after d653635 change this README, signoff/pending, doc/, runs/, the header line that
`make seeds` writes, and one helper of the post-processing (channel.high_input, same output); clean-clone
runs of 25e14f9 (1650 s) and 72e37f7 (1628 s) exited 0 with the same figures and stops.

| row | limit | figure | corner | source |
|---|---|---|---|---|
| conversion: mean code of two conversions minus 64 Iin/Iref, at 10% and 90% | ±1.5 LSB | +0.13, +0.53 / +0.42, +0.33 / +0.39, -0.07 | tt / ss_cold / ff_hot | convert bench, extracted OTA and comparator |
| gain error, fractional codes at 10% and 90%, trim by a search of the reference alone | ±1.5% | -0.28 / +0.13; run at ff_hot stopped, so no row figure | tt / ss_cold | gain bench, extracted OTA and comparator; open (unmet: runs stop) |
| gain drift from the 27 C trim, -40 C and 85 C | ±4% | -0.82, +1.08 / -0.85, +1.12 / -0.94, +1.08 | tt / ss_cold / ff_hot | drift bench, extracted OTA and comparator |
| zero code, zero input after zero input, 10 mismatch samples a corner | ≤ 2 LSB | 0 in the 29 runs that finished; tt sample 7 stopped | all three | zero bench, extracted OTA and comparator; open (unmet: runs stop) |
| net charge of a zero-input conversion (own row, R3, S1) | 0.1 to 0.5 LSB | 0.26 to 0.37 (9 of 10 samples at tt; sample 7 stopped); ss_cold 0.27 to 0.40, ff_hot 0.30 to 0.40 (not judged) | tt | zero bench, extracted OTA and comparator; open (unmet: runs stop) |
| analog supply current, mean over a conversion at 50% | ≤ 60 uA | 30.8 uA | tt | idd bench, extracted OTA and comparator |
| integrator loop phase margin, worst of run-up, run-down, idle, reset | ≥ 60° | 90.3 / 92.2 / 87.3 | tt / ss_cold / ff_hot | ota_loop bench, extracted OTA and comparator |
| vint from vcm, and vcm from 1.5 V, at the loop bench's operating points (own rows, R7, V6) | ≤ 50 mV, ≤ 100 mV | 0.09 to 3.85 mV; 9.6 to 54.4 mV | all three | ota_loop bench, extracted OTA and comparator |
| reference loop phase margin | ≥ 45° | 68.9 / 70.0 / 67.0 | tt / ss_cold / ff_hot | ref_loop bench, schematic |
| bias settled to 1% after a 10 us ramp | ≤ 20 us | 4.4 / 11.6 / 0.7 | tt / ss_cold / ff_hot | startup bench, schematic |
| input-referred noise, an estimate from .noise (stretch) | ≤ 0.3 LSB rms | 0.076 to 0.077 | all three | noise bench, extracted OTA and comparator |
| dump buffer loop phase margin (own row, R10) | ≥ 60° | 88.1 / 98.0 / 78.8 | tt / ss_cold / ff_hot | dump_loop bench, schematic |
| shifted outputs with dvdd absent 50 us after avdd; clock and pre shifted once dvdd is up (own rows, V2, W2) | ≤ 0.3 V; ≥ 2.7 V; ≤ 0.3 V | 0.7 to 2.6 mV; 3.04 V worst; -0.4 mV worst | all three | shifters bench, schematic |
| trim: code nearest 50 nA in 30 mismatch samples a corner, 27 C (own row, R6) | 1 to 30 | 3 to 27 | all three | trim_range bench, schematic |
| trim span: code 0 and code 31 against I0; largest step against I0 and against 50 nA (own rows, V5, W3) | -15.5 to -14.5%, 14.5 to 15.5%; ≤ 1.0%, ≤ 1.1% | -14.97 to -14.95%, +14.94 to +14.96%; 0.966%, 1.069% (ff_hot) | all three | trim_range bench, schematic |
| I0 against its ideal: systematic, and every mismatch sample (own rows, W6) | ±0.3%, ±3.0% | +0.02 to +0.16%; -1.24 to +1.59% (sigma 0.68%) | all three | trim_range bench, schematic |
| LU.b and wide-metal spacing on both drawn blocks (own rows) | ≤ 20 um; margin ≥ 0 | 6.2 and 2.8 um; margins 0.98 um and more | drawn geometry | layout_rules bench, layout |
| OTA open-loop DC gain (own row, signoff/integrator_ota.toml) | ≥ 80 dB | 112.6 / 114.2 / 110.6 | tt / ss_cold / ff_hot | ota_dc_gain bench, extracted |
| comparator decision for 1 mV with its level_down (own row, signoff/comparator.toml) | ≤ 80 ns | 10.5 / 11.8 / 10.3 | tt / ss_cold / ff_hot | cmp_decision bench, extracted |
| first valid code after a late avdd, and after an avdd dip (own rows, R4) | ±1.5 LSB | run stopped at 246.5 us | tt | power_up bench, extracted OTA and comparator; open (unmet: runs stop) |

Both drawn blocks pass the kit's DRC with zero errors and match in LVS (signoff/integrator_ota.toml,
signoff/comparator.toml; 8,381 and 1,836 um2). The convert bench prints the largest step of vcm at a
decision edge during the 90% run-downs (design review V8): 0.63 / 0.28 / 0.89 mV at tt / ss_cold /
ff_hot. Iref in every channel figure is the core's own: the drain current of the reference's sink
cascode, read from the model's operating-point outputs (50.14 and 49.98 nA at 27 C after the trim
search, at tt and ss_cold).

Outside CI: `make zero-long` (design review R3, runs/zero_long_tt.txt, tt, gear, extracted OTA and
comparator) read +0.64 LSB on the conversion at 10% after fifty zero-input conversions, whose codes
were 0 to 2, with vint's held level 0.05 LSB from where it began; `make crossings` (doc/crossings.md)
met every row at the four crossings, the comparator's decision time on its extraction among them;
`make seeds` (runs/seeds_zero.txt, 20 more mismatch samples a corner) read zero_code 0 and pedestals of
0.25 to 0.45 LSB in the 56 runs that finished, and 4 of its 60 runs stopped.

**Runs that stop.** In that sign-off run 3 of the 44 channel runs stopped with ngspice's 'timestep
too small' after a NaN in Newton's solution: zero-bench sample 7 at tt, the gain run at ff_hot and the
power-up run. Five recorded attempts (runs/zero_stops_attempt1.txt to attempt5.txt) and the evidence
in doc/design-notes.md (Newton's iterates in the kit's clock gate on a 2 ns step across a clock edge)
point at the simulator, not at signoff, so those rows stand in signoff/pending as 'unmet:', and CI prints every
zero-bench run's figures or stop beside the sign-off.

![convert bench at ss_cold](doc/convert_ss_cold.png)

The plot (generated by benches/plot_convert.py from the convert run at ss_cold of the sign-off run
of commit 133a8d3, schematic) shows the priming conversion, two conversions at 10% and the first at
90%: vint falls during run-up (up), climbs back while dn is high, and holds just past the trip point,
where the next run-up starts; valid pulses once per conversion after priming.

**CPU.** Each ngspice run is single-threaded; the times below are each run's wall time in that
sign-off run, 8 runs at a time on 8 cores, so close to its CPU time (OTA and comparator extracted,
method=trap).

| bench | runs | seconds a run | simulated clocks a run |
|---|---|---|---|
| zero | 30 (1 stopped) | 149 to 219 | 440 |
| convert | 3 | 667 / 646 / 676 (tt / ss_cold / ff_hot) | 1140 |
| gain (trim search and channel) | 3 (1 stopped) | 348, 329 | 720 |
| drift (trim search and channel) | 6 | 328 to 377 | 720 |
| idd, power_up | 1 each | 361; stopped after 411 s | 580, 1060 |
| ota_loop, noise, shifters | 3 each | 7 to 28 | — |
| trim_range, ref_loop, startup, dump_loop | 93, 3, 3, 3 | 1 to 5 | — |

Every run is within the plan's 12 CPU minutes (the slowest, convert at ff_hot, 676 s), and the whole
.ci/run within its 45 minutes (29). A clock at rest costs about 0.36 s (zero bench at tt: 440 clocks,
about 30 of them in run-down, in about 160 s) and a run-down clock about 0.85 s (convert at tt: 535
run-down clocks in the 450 s left after its 605 other clocks), at tt. The routes were the comparator's
clock gating, one shared dvdd-present detector, decks that end at their last judged conversion, a
bench without a replica reference or kit buffers (61 of 353 devices a time point), and trapezoidal
integration, which cut the Newton iterations by a third (runs/tolerance_trap.txt).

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
| runs/ | records of runs outside CI (stop counts, the tolerance comparison, zero-long, seeds) |
| doc/ | design notes, the design review table (design_review.rst), the crossings record and the plots |
