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
                         dump_buffer ◄ sum  level_up x4                        vcm ───► comparator(-)
                                                ▲                               clk_hv ─┘     │ cmp (3.3 V)
 bias: beta multiplier ── vcm 1.5 V ────────────┼──────── level_up ◄── lgcp ◄── clk     level_down x2
       + start-up, bias currents, ready ────────┼──────────────────────────── ▲ cmp_en ───┤ cmp, ready (1.2 V)
 dvdd_detect ── nodvdd: one pull-down ──► each level_up                     │            │
                                                └──── controller (SystemVerilog) ◄────────┘
                                                      clk rst_n run ─► code[7:0] valid ovr
```


The comparator is clocked only in the clocks around the decisions that the controller reads: the
last three run-up clocks and every run-down clock. The controller decodes cmp_en from its state and
dn, and the kit's latch-based clock gate sg13g2_lgcp_1 passes the clock to the comparator's level_up
only then; between decisions the comparator holds its last one statically, with its preamplifier's
outputs shorted from each decision to the next clock's rising edge. The beta-multiplier bias has a
weak DC start path beside its start-up. One dvdd-present detector (xschem/dvdd_detect.sch) holds
every level_up's output low while dvdd is absent.

## Results

Every figure below was read from `signoff run` of each configuration in a clean clone of commit
5a40ee5, run by ../shared/ci-clean-clone as CI runs it (.ci/run exited 0 in 2188 s, 36 minutes, on
8 cores; comparator, felsic_ion and integrator_ota each SIGNOFF PASS). The commits after it change
only README.md, doc/ and the reason text of signoff/pending. In
the channel benches the drawn OTA and comparator are simulated from their extraction (Magic,
capacitance only) and every other block from its schematic (transistor-level netlists of the xschem
leaves), with method=trap; signoff's tables label such a mixed netlist "schematic". Model figures
come from the real-number model (model/felsic_ion_model.sv) with parameters from block runs at the
same corner. Every whole-channel deck runs up the ladder of largest steps (below), and every one of
the 53 channel decks of that run finished. The datasheet (doc/datasheet.rst) gives the guaranteed
figures from the same run.

| row | limit | figure | corner | source |
|---|---|---|---|---|
| conversion: mean code of two conversions minus 64 Iin/Iref, at 10% and 90% | ±1.5 LSB | +0.14, +0.04 / +0.42, +0.37 / +0.39, +0.42 | tt / ss_cold / ff_hot | convert bench, extracted OTA and comparator |
| gain error, fractional codes at 10% and 90%, trim code from the trim tool on the corner's model's integer codes at 27 C | ±1.5% | -0.26 (code 15) / +0.07 (code 25) / +0.41 (code 4) | tt / ss_cold / ff_hot | gain bench, extracted OTA and comparator |
| gain drift from the 27 C trim, -40 C and 85 C | ±4% | -0.91, +1.12 / -0.94, +1.14 / -0.94, +1.11 | tt / ss_cold / ff_hot | drift bench, extracted OTA and comparator |
| model minus transistors, fractional codes at 10%, 50% and 90% | ±1 LSB | -0.11, -0.15, -0.13 / +0.23, +0.18, +0.22 / +0.00, +0.00, -0.03 | tt / ss_cold / ff_hot | model bench: model, and transistors with the OTA and comparator extracted |
| zero code, zero input after zero input, 10 mismatch samples a corner | ≤ 2 LSB | 0 or 1 in the 30 runs | all three | zero bench, extracted OTA and comparator |
| net charge of a zero-input conversion (own row, R3, S1) | 0.1 to 0.5 LSB | 0.12 to 0.28 over the 30 runs | all three | zero bench, extracted OTA and comparator |
| analog supply current, mean over a conversion at 50% | ≤ 60 uA | 31.4 uA | tt | idd bench, extracted OTA and comparator |
| integrator loop phase margin, worst of run-up, run-down, idle, reset | ≥ 60° | 85.5 / 87.2 / 81.6 | tt / ss_cold / ff_hot | ota_loop bench, extracted OTA and comparator |
| vint from vcm, and vcm from 1.5 V, at the loop bench's operating points (own rows, R7, V6) | ≤ 50 mV, ≤ 100 mV | 0.09 to 3.9 mV; 10.8 / 44.0 / 38.0 mV | tt / ss_cold / ff_hot | ota_loop bench, extracted OTA and comparator |
| vcm from 1.5 V at ss_cold, 30 mismatch samples (own row, X5) | ≤ 100 mV | 30.7 to 64.8 mV | ss_cold | ota_loop bench, extracted OTA and comparator |
| reference loop phase margin | ≥ 45° | 68.8 / 70.0 / 66.9 | tt / ss_cold / ff_hot | ref_loop bench, schematic |
| bias settled to 1% after a 10 us ramp | ≤ 20 us | 5.6 / 5.8 / 5.0 | tt / ss_cold / ff_hot | startup bench, schematic |
| bias settled within 20 us of the end of a 1 ms and of a 100 ms ramp (own rows, X6) | ≤ 20 us | 0 (settled before the ramp's end) at every corner | all three | startup_slow bench, schematic |
| bias started from its zero-current state with avdd steady and gmin at 1e-15 (own row, X6) | ≤ 20 us | 1.05 / 1.18 / 0.96 | tt / ss_cold / ff_hot | startup_dc bench, schematic |
| controller's self-checking bench around the model; outputs unknown after reset (Icarus) | 0; 0 | 0; 0 | no corner | logic bench, model and RTL |
| controller through the kit's stock OpenROAD flow: routing violations, setup and hold slack at slow and fast Liberty with 5% derates | 0; ≥ 0 ns; ≥ 0 ns | 0; 43.8 ns (cmp to the dn flop, slow); 0.10 ns (rst_n removal, fast) | slow and fast Liberty | flow bench, routed controller (235 cells) |
| INL after trim (stretch) | ±0.5 LSB | 0 (the model holds no nonlinearity) | all three | inl bench, model |
| model's gain error with the trim tool's code from the model's own integer-code records (own row) | ±0.75% | -0.28 / -0.04 / +0.41 | tt / ss_cold / ff_hot | inl bench, model |
| input-referred noise, an estimate from .noise (stretch) | ≤ 0.3 LSB rms | 0.073 to 0.075 | all three | noise bench, extracted OTA and comparator |
| dump buffer loop phase margin (own row, R10) | ≥ 60° | 76.5 / 85.3 / 68.2 | tt / ss_cold / ff_hot | dump_loop bench, schematic |
| shifted outputs with dvdd absent 50 us after avdd; clock and pre shifted once dvdd is up (own rows, V2, W2) | ≤ 0.3 V; ≥ 2.7 V; ≤ 0.3 V | 0.7 to 2.6 mV; 3.04 V worst; -0.4 mV worst | all three | shifters bench, schematic |
| trim: code nearest 50 nA in 30 mismatch samples a corner, 27 C (own row, R6) | 1 to 30 | 3 to 27 | all three | trim_range bench, schematic |
| trim span: code 0 and code 31 against I0; largest step against I0 and against 50 nA (own rows, V5, W3) | -15.5 to -14.5%, 14.5 to 15.5%; ≤ 1.0%, ≤ 1.1% | -14.97 to -14.95%, +14.94 to +14.96%; 0.966%, 1.069% (ff_hot) | all three | trim_range bench, schematic |
| I0 against its ideal: systematic, and every mismatch sample (own rows, W6) | ±0.3%, ±3.0% | +0.02 to +0.16%; -1.24 to +1.59% | all three | trim_range bench, schematic |
| LU.b and wide-metal spacing on both drawn blocks (own rows) | ≤ 20 um; margin ≥ 0 | 6.2 and 2.8 um; margins 0.98 um and more | drawn geometry | layout_rules bench, layout |
| OTA open-loop DC gain (own row, signoff/integrator_ota.toml) | ≥ 80 dB | 112.6 / 114.2 / 110.6 | tt / ss_cold / ff_hot | ota_dc_gain bench, extracted |
| comparator decision for 1 mV with its level_down, vcm and bias from the bias block (own row, signoff/comparator.toml) | ≤ 80 ns | 11.4 / 12.7 / 10.7 | tt / ss_cold / ff_hot | cmp_decision bench, extracted |
| comparator trip point after 20 decisions high minus after 20 decisions low (own row, X3) | ≤ 0.2 mV | 0.000 / 0.020 / 0.020 | tt / ss_cold / ff_hot | cmp_memory bench, extracted |
| largest step of vcm within 50 ns of a decision edge in the 90% run-downs (own row, V8) | ≤ 1 mV | 0.56 / 0.50 / 0.62 | tt / ss_cold / ff_hot | convert bench, extracted OTA and comparator |
| first valid code after a late avdd, and after an avdd dip (own rows, R4) | ±1.5 LSB | +0.63, +0.63 | tt | power_up bench, extracted OTA and comparator |

Both drawn blocks pass the kit's DRC with zero errors and match in LVS (signoff/integrator_ota.toml,
signoff/comparator.toml; 8,381 and 2,121 um2). The four planted faults of the channel's
configuration were caught in that run: a level_up pull-down on the wrong node (shifters_dvdd_absent),
the controller's time-out compared one clock late (logic_bench), trim bit 3 of the reference drawn
with half its units (trim_model_gain) and the bias's start keepers with their gates back on avdd
(bias_start_dc); the comparator's configuration catches its layout fault. Iref in every channel
figure is the core's own: the drain current of the reference's sink cascode, read from the model's
operating-point outputs. The fractional code cuts both run-downs at a common level of vint - sum,
the charge on Cint (doc/design-notes.md).

**Open items.** Every row of the specification is met. signoff/pending, which CI prints, holds one
figure of the plan that is not: 6 CPU minutes a channel deck on its first try (below).

**Zero input.** A zero-input conversion reads 0 or 1, as the plan has it, since this release. The
first run-down decision comes 125 ns after dn rises, before the integrator has answered the
reference (it lags by about 140 ns), so a zero input that started a run-down took two clocks and read
2. A run-up offset capacitor (CH, 5.7 fF from a delayed up onto sum) lends sum about 1.5 LSB for the
run-up and takes it back as the run-down starts: no net charge, but the run-up's last decision sees
vint 1.5 LSB lower than the first run-down decision. The pedestal's spread was the sensor's share of
dump - sum; the dump buffer now follows sum, and the pedestal is CP x vref (3.75 fF) rather than a
capacitor charged to avdd. `make zero-long` (runs/zero_long.txt) now reads a highest zero-input code
of 1 at every corner on the zero bench's largest-pedestal sample (doc/design-notes.md); the two
earlier attempts are runs/zero_long_attempt1.txt and attempt2.txt.

**Kickback on vcm.** The convert bench prints the largest step of vcm within 50 ns of a decision
edge during the 90% run-downs (design review V8, W5). In the CI run of 55032cf it read 0.71 / 0.49 /
1.58 mV at tt / ss_cold / ff_hot, against the comparator's 1 mV budget: far below vcm, the
preamplifier's input pair left saturation, so the latch and the preamplifier's short dragged its
tail, which reached vcm through the pair and, through vint, Cint and sum, through the OTA's input
pair. The pair's bulk is now on avdd (doc/design-notes.md), and the row cmp_kickback, which limits
the figure to 1 mV, reads 0.56 / 0.50 / 0.62 mV.

**Runs that stop, and the ladder.** ngspice 45 ends some whole-channel runs with 'Timestep too
small' after a NaN enters Newton's solution at a clock edge (runs/zero_stops_attempt1.txt to
attempt7.txt, doc/design-notes.md); every shorter retry starts from that NaN, while the same deck
with another largest step takes another step history and finishes. Every channel deck therefore
runs through felsic_ion/ladder.py: a run that stops is run again from t = 0 with its largest step
halved, 20, then 10, then 5 ns, at most twice. Only the stop decides a rerun, never a figure, and
the first run that finishes gives the figures. Each run prints DECK_reruns, and CI prints the tally
of every channel deck (python3 -m felsic_ion.stops). In that run 48 of the 53 decks finished on
their first try; zero ss_cold sample 4 and tt sample 7 (stops at 105.95 and 85.70 us), the convert
bench's 10% deck at tt (14.95 us), idd (27.20 us) and the gain run at ff_hot (13.08 us) finished at
10 ns.

Outside CI (records in runs/, each written whole by its make target):
- `make zero-long` (design review R3, X3, runs/zero_long.txt): thirty zero-input conversions and one
  at 10% at each corner on the zero bench's sample with the largest pedestal there (ff_hot sample 4,
  ss_cold sample 8, tt sample 8; 0.28 to 0.285 LSB). The highest zero-input code was 1 at every
  corner, with mean codes of 0.23 / 0.33 / 0.33 (ff_hot / ss_cold / tt) and vint's held level within
  a span of 0.85 to 0.92 LSB; each run took 13 to 16 CPU minutes. The record is of the circuit of
  6b70d3a, whose channel differs from the CI run's only in its benches (the CPU changes below).
- `make seeds` (runs/seeds_zero.txt, 20 more mismatch samples a corner, seed 2; on the circuit of release 0.4 before the zero-input changes, not rerun since): every one of the 60 runs finished, 57 on the first try and 3 at 10 ns after one stop each (ss_cold samples 20002 and 20013 at 1.46 and 1.51 us, tt sample 20011 at 16.95 us); zero_code 0 in all 60, pedestals 0.21 to 0.47 LSB.
- `make startup-dc` (runs/startup_dc.txt): the bias released from its zero-current state with avdd
  steady and gmin at 1e-15 started in 0.96 to 1.18 us; the bias of release 0.3 did not start at ss_cold.
- `make crossings` (doc/crossings.md, run on the circuit of 0f6b32d and not rerun since the comparator's
  bulk, the dump buffer and the steering changed): every row met at the crossings of the ranges; vcm 66.1 mV
  from 1.5 V at the slow-cold crossing with the passives at bcs.

![model's transfer curve and INL at tt](doc/img/transfer_inl.png)
![gain error and drift across corners](doc/img/gain_corners.png)

The plots are generated by benches/plot_datasheet.py from the sign-off run of 5a40ee5: the model's
transfer curve after the trim tool's code, with its INL (numerical residue only), and the channel's
gain error at 27 C and drift, each trimmed by the trim tool on that corner's model.

**CPU.** Each ngspice run is single-threaded; the CPU seconds below are each deck's own (its
process's user and system time, from the ladder records of the CI run of 5a40ee5), with 8 runs at a
time on 8 cores (OTA and comparator extracted, method=trap, KLU). The convert and model benches run
their two decks side by side. Every channel deck ends 0.5 us after its last judged valid pulse, and
the tester's clock starts at 11.95 us, before the bias's ready, except in the power-up deck
(doc/design-notes.md, CPU of the channel decks).

| bench | decks | first tries that finished, CPU s | stops, and reruns' CPU s | CPU s in all |
|---|---|---|---|---|
| zero | 30 | 109 to 135 | ss_cold sample 4 stopped at 105.95 us, tt sample 7 at 85.70 us; reruns at 10 ns 141 and 130 | 3987 |
| convert | 6 | 90% deck 425 / 459 / 458 (ff_hot / ss_cold / tt); 10% deck 192 and 202 | 10% deck at tt stopped at 14.95 us; rerun at 10 ns 203 | 1949 |
| idd | 1 | none | stopped at 27.20 us; rerun at 10 ns 302 | 328 |
| power_up | 1 | 328 | none | 328 |
| gain | 3 | 282 and 300 | ff_hot stopped at 13.08 us; rerun at 10 ns 384 | 974 |
| drift | 6 | 281 to 314 | none | 1774 |
| model | 6 | 248 to 295 | none | 1627 |

The other benches' runs take seconds to about two minutes each. .ci/run took 36 minutes on 8
cores, within the plan's 45, reruns included; the sign-off's channel decks took 183 CPU minutes
(229 in the CI run of 55032cf, before the decks' new ends, clock start and KLU), so a machine of 2
cores would still need well over an hour and a half for the sign-off.

The plan asks for no channel deck above 6 CPU minutes on its first try at its slowest corner. The
convert bench's 90% deck (425 to 459 s) does not meet it: its two judged conversions alone are about
44,600 time points (497 run-down clocks of about 77 points at ss_cold), and no tolerance that keeps
the fractional codes within 0.05 LSB takes enough off (signoff/pending, cpu_first_try_deck). The
gain run at ff_hot stopped on its first try at 13.08 us; in that run the kit's clock gate passes the
clock to the comparator in most clocks of the hold and the run-ups, which a scratch deck showed and
which is not resolved.

## Use

A conversion at typical (the whole channel in transistors, the controller cosimulated through
d_cosim with Verilator), at 10% and at 90% of full scale:

    make convert

The trim code from two records of 32 conversions at trim code 31, each row a code with its valid
and ovr as the pins give them (format and refusals in felsic_ion/trim.py, the procedure in
doc/datasheet.rst):

    python3 -m felsic_ion.trim LOW.csv HIGH.csv

The controller's bench around the real-number model and its reset test (Icarus), and the controller
through the kit's stock OpenROAD flow:

    sh logic/run.sh
    make flow

The tests of the project's own measurement code:

    make test

`make test` first installs the Python packages that the project imports (requirements.txt: numpy,
scipy, pytest, klayout, matplotlib) for the user and builds the model that its tests run. The
project needs these tools on the PATH: ngspice 45 (with d_cosim), xschem, Verilator, Icarus Verilog,
Magic, Netgen, KLayout, Yosys and OpenROAD with the OpenROAD flow scripts in $FLOW_HOME, Python 3,
and `signoff`, the sign-off command of this machine. `signoff run signoff/felsic_ion.toml` judges
every row of the specification; its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed is on the list of open items, signoff/pending, which
CI prints. The IHP SG13G2 kit is read from $PDK_ROOT.

## Layout of the project

| folder | contents |
|---|---|
| xschem/ | leaf cells as xschem schematics, netlisted by `make` into build/ |
| spice/ | the core netlist (hand-written) and the controller's cosimulation wrapper |
| rtl/ | the controller in SystemVerilog and its d_cosim wrapper |
| model/ | the channel's real-number model around the controller, and its conversion testbench (Icarus) |
| logic/ | the controller's self-checking bench around the model and its reset test |
| flow/ | the controller through the kit's stock OpenROAD flow (configuration, constraints, hooks) |
| benches/ | ngspice decks, the ISFET bench model, the channel benches' runner (channel_bench.py), the command benches (model, gain, INL), the record generators of `make zero-long` and thin posts |
| layout/ | Magic Tcl scripts of the drawn blocks (integrator_ota, comparator), built by `make` into build/layout/, and the PNG renderer |
| felsic_ion/ | the measurements (fractional code, gain, noise, power-up, trim span, layout rules, flow reports, area), the ladder of largest steps and its tally, the model's parameters and runs, the trim tool (Python) |
| tests/ | pytest tests of the measurement code and the trim tool; tests/faults/ holds the planted faults |
| signoff/ | the sign-off configurations (channel, integrator_ota, comparator), the locked limits and the open items |
| runs/ | records of runs outside CI (stop counts, the tolerance comparison, zero-long, seeds, DC start) |
| doc/ | datasheet, design notes, the design review table (design_review.rst), the crossings record and the plots |
