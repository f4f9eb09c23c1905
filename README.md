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

Every figure below comes from the schematic (transistor-level netlists of the xschem leaves, no
layout yet), read from the `signoff run signoff/felsic_ion.toml` of a clean clone of commit 45c55c5,
run by ../shared/ci-clean-clone as CI runs it; later commits change only the open-items list, comments and
documents, so CI's runs repeat these figures.

| row of the specification | limit | figure | corner | source |
|---|---|---|---|---|
| conversion: mean code of two conversions minus 64 Iin/Iref, at 10% and 90% | ±1.5 LSB | +0.41, +0.52 / +0.79, +0.15 / +0.06, +0.88 | tt / ss_cold / ff_hot | convert bench, schematic |
| gain error, fractional codes at 10% and 90%, trim by a search of the reference alone | ±1.5% | -0.35 / -0.15 / run stopped | tt / ss_cold / ff_hot | gain bench, schematic; open |
| gain drift from the 27 C trim, -40 C and 85 C | ±4% | -0.87, +1.19 / -0.86, +1.14 / run stopped, +1.28 | tt / ss_cold / ff_hot | drift bench, schematic; open |
| zero code, zero input after zero input, 10 mismatch samples a corner | ≤ 2 LSB | 0 in the 25 runs that finish; 5 runs stopped | tt, ss_cold, ff_hot | zero bench, schematic; open |
| net charge of a zero-input conversion (own row, design review R3) | 0.1 to 0.5 LSB | 0.23 to 0.41 (9 of 10 samples; one run stopped) | tt | zero bench, schematic; open |
| analog supply current, mean over a conversion at 50%, sensor excluded | ≤ 60 uA | run stopped at 15.08 us | tt | idd bench, schematic; open |
| integrator loop phase margin, worst of run-up, run-down, idle, reset | ≥ 60° | 84.1 (ff_hot) to 103.0 (ss_cold) | all three | ota_loop bench, schematic |
| vint from vcm at the loop bench's operating point (own row, R7) | ≤ 50 mV | 0.10 to 0.18 mV | all three | ota_loop bench, schematic |
| reference loop phase margin | ≥ 45° | 68.9 / 70.0 / 67.0 | tt / ss_cold / ff_hot | ref_loop bench, schematic |
| bias settled to 1% after a 10 us ramp | ≤ 20 us | 4.5 / 11.7 / 0.7 | tt / ss_cold / ff_hot | startup bench, schematic |
| input-referred noise, an estimate from .noise (stretch) | ≤ 0.3 LSB rms | 0.092 to 0.099 | all three | noise bench, schematic |
| dump buffer loop phase margin (own row, R10) | ≥ 60° | 88.1 / 98.0 / 78.8 | tt / ss_cold / ff_hot | dump_loop bench, schematic |
| trim code nearest 50 nA, 30 mismatch samples a corner, 27 C (own row, R6) | 1 to 30 | 3 to 28 | all three | trim_range bench, schematic |
| largest and smallest step of Iref from one trim code to the next (own rows, R6) | ≤ 1.1%, ≥ 0 | 1.05%, 0.80% | all three, nominal | trim_range bench, schematic |
| first valid code after a late avdd, and after an avdd dip (own rows, R4) | ±1.5 LSB | run stopped at 74.08 us | tt | power_up bench, schematic; open |

The convert run at tt read codes 26.0 and 230.5 (pair means) against 25.59 and 229.98 from the
measured sensor currents (20.06 nA and 180.31 nA) and the replica's 50.18 nA; its fractional codes lie
0.31 to 0.37 LSB above 64 Iin/Iref at both levels, which is the designed pedestal and the
make-before-break overlap, an offset that cancels in the gain.

**Runs that stop.** Nine of the 44 channel runs of that sign-off run stopped with ngspice's
'timestep too small': five zero-bench runs (mismatch sample 3 at all three corners, samples 7 and 8
at ff_hot), the gain run at ff_hot, the drift run at ff_hot and -40 C, the idd run and the power-up
run. Their rows are open in signoff/pending with the figures of the runs that finished. In the four
stops rerun with ngspice's ngdebug (zero at ss_cold sample 3 and ff_hot sample 7, gain at ff_hot,
drift at ff_hot and -40 C) the failing Newton iterations hold NaN, the first NaN node being the clock
buffer's inner node, which the idd run's stop names too; with floating-point traps on, the kit's
compiled PSP model takes square roots of negative numbers from the first time step on. Where the NaN
comes from is not found; doc/design-notes.md has what was tried. The same benches ran through in
earlier runs of nearly the same circuit (doc/design-notes.md), which is why the rows are listed as
open, not as out of reach.

![convert bench at ss_cold](doc/convert_ss_cold.png)

The plot (generated by benches/plot_convert.py from the convert run at ss_cold of that sign-off run,
schematic) shows the priming conversion, two conversions at 10% and the first at 90%: vint falls
during run-up (up), climbs back at 3.9 mV a clock while dn is high, and holds just past the trip
point, where the next run-up starts; valid pulses once per conversion after priming.

Wall time of each run in that sign-off run (single-threaded ngspice, 8 runs at a time on an 8-core
machine, with up to three diagnostic runs beside them for part of the time, so a little above CPU
time): convert 36 to 40 min a corner, zero 17 to 20 min a sample, gain and
drift about 20 min a run (trim search and channel), power-up and idd stopped early, ota_loop,
noise, ref_loop, startup, dump_loop and each trim-range sample under 20 s. The whole `signoff run`
took 114 minutes, against the 30 minutes that CI aims at; most of it is the 30 zero-bench samples,
the six drift runs and the three convert runs.

## Use

A conversion at typical (the whole channel in transistors, the controller cosimulated through
d_cosim with Verilator):

    make convert

The tests of the project's own measurement code:

    make test

`make test` first installs the Python packages that the project imports (requirements.txt: numpy,
scipy, pytest, klayout) for the user. The project needs these tools on the PATH: ngspice 45 (with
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
