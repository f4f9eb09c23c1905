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
57d86e5, run by ../shared/ci-clean-clone as CI runs it (.ci/run exited 0 in 1744 s, 29 minutes, on
8 cores). In the channel benches the drawn OTA and comparator are simulated from their extraction
(Magic, capacitance only) and every other block from its schematic (transistor-level netlists of the
xschem leaves), with method=trap; signoff's tables label such a mixed netlist "schematic". Model
figures come from the real-number model (model/felsic_ion_model.sv) with parameters from block runs
at the same corner. The commits after 57d86e5 change only this README, doc/, signoff/pending and
benches/plot_datasheet.py, which now reads the gain and drift figures from the benches' own lines.
The datasheet (doc/datasheet.rst) gives the guaranteed figures from the same run. Clean-clone runs of
4be5045 (1719 s) and d15ee18 (1685 s, after the command benches' settings moved into one helper)
exited 0 with an identical values.csv and the same three stops.

| row | limit | figure | corner | source |
|---|---|---|---|---|
| conversion: mean code of two conversions minus 64 Iin/Iref, at 10% and 90% | ±1.5 LSB | +0.13, +0.53 / +0.42, +0.33 / +0.39, -0.07 | tt / ss_cold / ff_hot | convert bench, extracted OTA and comparator |
| gain error, fractional codes at 10% and 90%, trim code from the trim tool on the corner's model at 27 C | ±1.5% | -0.31 (code 15) / +0.03 (code 25); the run at ff_hot stopped, so no row figure | tt / ss_cold | gain bench, extracted OTA and comparator; open (unmet: runs stop) |
| gain drift from the 27 C trim, -40 C and 85 C | ±4% | -0.98, +1.08 / -0.99, +1.09 / -0.97, +1.08 | tt / ss_cold / ff_hot | drift bench, extracted OTA and comparator |
| model minus transistors, fractional codes at 10%, 50% and 90% | ±1 LSB | +0.04, +0.07, +0.07 / +0.08, +0.12, +0.15 / +0.06, +0.08, +0.10 | tt / ss_cold / ff_hot | model bench: model, and transistors with the OTA and comparator extracted |
| zero code, zero input after zero input, 10 mismatch samples a corner | ≤ 2 LSB | 0 in the 29 runs that finished; tt sample 7 stopped | all three | zero bench, extracted OTA and comparator; open (unmet: runs stop) |
| net charge of a zero-input conversion (own row, R3, S1), now at every corner | 0.1 to 0.5 LSB | 0.26 to 0.37 (9 of 10 samples; sample 7 stopped) / 0.27 to 0.41 / 0.30 to 0.40 | tt / ss_cold / ff_hot | zero bench, extracted OTA and comparator; open (unmet: runs stop) |
| analog supply current, mean over a conversion at 50% | ≤ 60 uA | 30.8 uA | tt | idd bench, extracted OTA and comparator |
| integrator loop phase margin, worst of run-up, run-down, idle, reset | ≥ 60° | 90.3 / 92.2 / 87.3 | tt / ss_cold / ff_hot | ota_loop bench, extracted OTA and comparator |
| vint from vcm, and vcm from 1.5 V, at the loop bench's operating points (own rows, R7, V6) | ≤ 50 mV, ≤ 100 mV | 0.09 to 3.85 mV; 9.6 to 54.4 mV | all three | ota_loop bench, extracted OTA and comparator |
| reference loop phase margin | ≥ 45° | 68.9 / 70.0 / 67.0 | tt / ss_cold / ff_hot | ref_loop bench, schematic |
| bias settled to 1% after a 10 us ramp | ≤ 20 us | 4.4 / 11.6 / 0.7 | tt / ss_cold / ff_hot | startup bench, schematic |
| controller's self-checking bench around the model; outputs unknown after reset (Icarus) | 0; 0 | 0; 0 | no corner | logic bench, model and RTL |
| controller through the kit's stock OpenROAD flow: routing violations, setup and hold slack at slow and fast Liberty with 5% derates | 0; ≥ 0 ns; ≥ 0 ns | 0; 148.8 ns; 0.10 ns (rst_n removal, fast) | slow and fast Liberty | flow bench, routed controller (234 cells, 4,162 um2) |
| INL after trim (stretch) | ±0.5 LSB | 0 (the model holds no nonlinearity) | all three | inl bench, model |
| model's gain error with the trim tool's code from the model's own records (own row) | ±0.75% | -0.28 / -0.04 / +0.41 | tt / ss_cold / ff_hot | inl bench, model |
| input-referred noise, an estimate from .noise (stretch) | ≤ 0.3 LSB rms | 0.076 to 0.077 | all three | noise bench, extracted OTA and comparator |
| dump buffer loop phase margin (own row, R10) | ≥ 60° | 88.1 / 98.0 / 78.8 | tt / ss_cold / ff_hot | dump_loop bench, schematic |
| shifted outputs with dvdd absent 50 us after avdd; clock and pre shifted once dvdd is up (own rows, V2, W2) | ≤ 0.3 V; ≥ 2.7 V; ≤ 0.3 V | 0.7 to 2.6 mV; 3.04 V worst; -0.4 mV worst | all three | shifters bench, schematic |
| trim: code nearest 50 nA in 30 mismatch samples a corner, 27 C (own row, R6) | 1 to 30 | 3 to 27 | all three | trim_range bench, schematic |
| trim span: code 0 and code 31 against I0; largest step against I0 and against 50 nA (own rows, V5, W3) | -15.5 to -14.5%, 14.5 to 15.5%; ≤ 1.0%, ≤ 1.1% | -14.97 to -14.95%, +14.94 to +14.96%; 0.966%, 1.069% (ff_hot) | all three | trim_range bench, schematic |
| I0 against its ideal: systematic, and every mismatch sample (own rows, W6) | ±0.3%, ±3.0% | +0.02 to +0.16%; -1.24 to +1.59% | all three | trim_range bench, schematic |
| LU.b and wide-metal spacing on both drawn blocks (own rows) | ≤ 20 um; margin ≥ 0 | 6.2 and 2.8 um; margins 0.98 um and more | drawn geometry | layout_rules bench, layout |
| OTA open-loop DC gain (own row, signoff/integrator_ota.toml) | ≥ 80 dB | 112.6 / 114.2 / 110.6 | tt / ss_cold / ff_hot | ota_dc_gain bench, extracted |
| comparator decision for 1 mV with its level_down (own row, signoff/comparator.toml) | ≤ 80 ns | 10.5 / 11.8 / 10.3 | tt / ss_cold / ff_hot | cmp_decision bench, extracted |
| first valid code after a late avdd, and after an avdd dip (own rows, R4) | ±1.5 LSB | run stopped at 246.45 us | tt | power_up bench, extracted OTA and comparator; open (unmet: runs stop) |

Both drawn blocks pass the kit's DRC with zero errors and match in LVS (signoff/integrator_ota.toml,
signoff/comparator.toml; 8,381 and 1,836 um2). The three planted faults of the channel's
configuration were caught in that run: a level_up pull-down on the wrong node (shifters_dvdd_absent),
the controller's time-out compared one clock late (logic_bench, 5 failures) and trim bit 3 of the
reference drawn with half its units (trim_model_gain, -3.10% at tt); the comparator's configuration
catches its layout fault. The convert bench prints the largest step of vcm at a decision edge during
the 90% run-downs (design review V8): 0.63 / 0.28 / 0.89 mV at tt / ss_cold / ff_hot. Iref in every
channel figure is the core's own: the drain current of the reference's sink cascode, read from the
model's operating-point outputs. The fractional code cuts both run-downs at a common level of vint -
sum, the charge on Cint (doc/design-notes.md).

Outside CI: `make zero-long` (design review R3, runs/zero_long_tt.txt, tt, gear, extracted OTA and
comparator, commit d653635) read +0.64 LSB on the conversion at 10% after fifty zero-input
conversions, whose codes were 0 to 2, with vint's held level 0.05 LSB from where it began; `make
crossings` (doc/crossings.md) met every row at the four crossings, the comparator's decision time on
its extraction among them; `make seeds` (runs/seeds_zero.txt, 20 more mismatch samples a corner)
read zero_code 0 and pedestals of 0.25 to 0.45 LSB in the 56 runs that finished, and 4 of its 60 runs
stopped. These three records predate the fractional code and pedestal read on vint - sum.

**Runs that stop.** In that sign-off run 3 of the 47 channel runs stopped with ngspice's 'timestep
too small' after a NaN in Newton's solution, each at the start of a rising clock edge: zero-bench
sample 7 at tt (7.95 us), the gain run at ff_hot (9.7 us) and the power-up run (246.45 us). Seven
recorded attempts (runs/zero_stops_attempt1.txt to attempt7.txt) and the evidence in
doc/design-notes.md (Newton's iterates in the kit's clock gate on a 2 ns step across a clock edge)
point at the simulator, not at signoff, so those rows stand in signoff/pending as 'unmet:', and CI
prints every zero-bench run's figures or stop beside the sign-off.

![model's transfer curve and INL at tt](doc/img/transfer_inl.png)
![gain error and drift across corners](doc/img/gain_corners.png)

The plots are generated by benches/plot_datasheet.py from the sign-off run of 57d86e5: the model's
transfer curve after the trim tool's code, with its INL (numerical residue of 2e-7 LSB), and the
channel's gain error at 27 C and drift, each trimmed by the trim tool on that corner's model (the
gain run at ff_hot stopped, so it has no point).

**CPU.** Each ngspice run is single-threaded; the times below are each run's wall time in that
sign-off run (from the run folder's first file to its last), 8 runs at a time on 8 cores, so close
to its CPU time (OTA and comparator extracted, method=trap).

| bench | runs | seconds a run | simulated clocks a run |
|---|---|---|---|
| zero | 30 (1 stopped) | 132 to 162 | 440 |
| convert | 3 | 522 / 499 / 547 (tt / ss_cold / ff_hot) | 1140 |
| model (block runs, channel, model) | 3 | 456 / 448 / 482 | 930 |
| gain (block runs, model, trim tool, channel) | 3 (1 stopped) | 351, 337 | 720 |
| drift (block runs, model, trim tool, channel) | 6 | 343 to 382 | 720 |
| idd, power_up | 1 each | 245; stopped after 319 s | 580, 1060 |
| inl (block runs, model) | 3 | 58 to 60 | — |
| flow (two threads), logic | 1 each | 71, under 1 | — |
| ota_loop, noise, shifters | 3 each | 5 to 22 | — |
| trim_range, ref_loop, startup, dump_loop | 93, 3, 3, 3 | 1 to 3 | — |

Every run is within the plan's 12 CPU minutes (the slowest, convert at ff_hot, 547 s), and the whole
.ci/run within its 45 minutes (29). The block runs that give the model its parameters take about 60 s
at each corner; the model's own conversions take seconds.

## Use

A conversion at typical (the whole channel in transistors, the controller cosimulated through
d_cosim with Verilator):

    make convert

The trim code from two records of 32 conversions at trim code 31 (format and refusals in
felsic_ion/trim.py, the procedure in doc/datasheet.rst):

    python3 -m felsic_ion.trim LOW.csv HIGH.csv

The controller's bench around the real-number model and its reset test (Icarus), and the controller
through the kit's stock OpenROAD flow:

    sh logic/run.sh
    make flow

The tests of the project's own measurement code:

    make test

`make test` first installs the Python packages that the project imports (requirements.txt: numpy,
scipy, pytest, klayout, matplotlib) for the user. The project needs these tools on the PATH: ngspice 45 (with
d_cosim), xschem, Verilator, Icarus Verilog, Magic, Netgen, KLayout, Yosys and OpenROAD with the
OpenROAD flow scripts in $FLOW_HOME, Python 3, and `signoff`, the sign-off command of this machine. `signoff run
signoff/felsic_ion.toml` judges every row of the specification; its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of
open items, signoff/pending, which CI prints. The IHP SG13G2 kit is read from $PDK_ROOT.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, netlisted by `make` into build/ |
| spice/ | the core netlist (hand-written) and the controller's cosimulation wrapper |
| rtl/ | the controller in SystemVerilog and its d_cosim wrapper |
| model/ | the channel's real-number model around the controller, and its conversion testbench (Icarus) |
| logic/ | the controller's self-checking bench around the model and its reset test |
| flow/ | the controller through the kit's stock OpenROAD flow (configuration, constraints, hooks) |
| benches/ | ngspice decks, the ISFET bench model, the command benches (model, gain, INL) and thin posts |
| layout/ | Magic Tcl scripts of the drawn blocks (integrator_ota, comparator), built by `make` into build/layout/, and the PNG renderer |
| felsic_ion/ | the measurements (fractional code, gain, noise, power-up, trim span, layout rules, flow reports, area), the model's parameters and runs, the trim tool and the stop tally (Python) |
| tests/ | pytest tests of the measurement code and the trim tool; tests/faults/ holds the planted faults |
| signoff/ | the sign-off configurations (channel, integrator_ota, comparator), the locked limits and the open items |
| runs/ | records of runs outside CI (stop counts, the tolerance comparison, zero-long, seeds) |
| doc/ | datasheet, design notes, the design review table (design_review.rst), the crossings record and the plots |
