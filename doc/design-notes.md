# Design notes

Each entry is a failure met while designing, with its cause and the fix now in the design.

## integrator_ota
- The first offset sigma was 1.07 mV against about 0.75 mV estimated. The 5u/10u loads gave 0.67 mV
  and the pair was still 40u/4u. We moved to an 80u/4u pair and loads of two L=10u devices in series
  (0.59 mV), and raised Rz from 26 to 36 kohm to win back the phase that the lower mirror pole cost.
- The first Tian margin came out at 454 degrees. The unwrapped phase took a 360 degree jump at the
  resonance of the 1e9 H DC path with Cint near 2.8 Hz. The loop bench now reads the wrapped phase at
  the unity-gain point.

## dump_buffer
- A loop break at the out pin measured no loop gain, because the loop closes inside the cell. The
  loop bench (benches/dump_loop.spice) now reads the loop gain from the follower's response as
  T = H/(1 - H); on a scratch copy with the feedback gate split out, Tian's method gave 86.0 degrees
  where this gives 88.1 (tt, idle).
- The first cut had +0.40 mV of systematic offset, because the pair's drains sat 0.35 V apart with
  L=4u. Pair L=8u and loads W=3u brought it to +0.15 mV.
- The first margin was 61.6 degrees at 1 pF, with the zero too high (Rz 52 kohm). Rz is now 130 kohm.
- |dump - sum| reached 2.92 mV (mean plus 3 sigma) at ff_hot with a 36u/8u pair, too close to 3 mV.
  The pair is now 60u/8u (2.64 mV).

## bias
- One Vgs plus a PTAT drop had a +2 mV/K slope, because with a PTAT current the slopes cancel only
  near 0.85 V. vcm is now one Vgs multiplied by 1.83 with rppd plus a 400 kohm PTAT drop, and the
  resistor ratios cancel rppd's spread.
- With 5 pF on vcm, start-up took 17 us at ss_cold, and a 0.43 pF ready delay let ready rise at tt
  while vcm was still near 1.42 V. vcm now has 4 pF (11.6 us worst) and the ready delay 0.9 pF.

## reference
- Trim units made as series stacks of up to 16 devices were not binary: a stack of N devices
  carries 2 to 3% more than 1/N of one in the model, so the 15-to-16 step was 0.57% against 1.02%.
  The trim is now a 1 uA stage of parallel identical units, followed by a 1/5 pMOS and a 4:1 nMOS
  output mirror.
- The trim stage as planned (Iref = 50 nA (0.85 + 0.30 code/31), 88 fixed units) steps by 1/88 =
  1.14% from code 0 to 1, over the 1.1% that the nearest-code budget allows. The stage now has 95
  fixed units (largest step 1.05% at every corner, `signoff sim ... trim_range`, schematic) and 112
  units in its diode, so that the code nearest 50 nA at 27 C is 6 at ff and 26 at ss before
  mismatch, and lies within 3 to 28 in 90 mismatch samples. With mismatch the largest step reaches
  1.11% in a few samples; the row judges the corners, as the plan states it.
- An off sg13_lv_nmos trim switch leaks 2 to 4 nA at ff and 85 C, 4 to 8 LSB. The switches are
  sg13_hv_nmos (0.7 pA), which still turn on with 1.08 V on the gate at ss_cold.
- The V-to-I loop had 21 degrees of margin with its crossover at 3.7 MHz. A 600 fF cap_cmim at the
  OTA output now gives 67 to 70 degrees.

## Channel and benches
- ngspice's KLU solver gave a wrong operating point on the loop bench: vint at 0.83 V with a 1e9 H
  inductor between vint and sum, which must hold them equal at DC. The default solver gives 1.4999 V.
  No configuration uses KLU.
- d_cosim lists a vector's bits most significant first. With the first wrapper, the controller saw
  the clock on its ready input and never moved. The wrapper now maps the list order explicitly.
- With XSPICE devices present ngspice lowers trtol to 1, which doubled the time steps of a channel
  run. The configuration sets xtrtol=7, the analog default.
- The first sensor-gate servo in the benches latched to an absurd operating point (gate at -298 kV).
  The test currents now come from diode-connected replica sensors fed by a current sink.
- Every channel run (convert, zero, idd) stopped with 'timestep too small, cause unrecorded' at a
  clock edge, between 4 and 120 us, at tt, ss and ff. A deck of the comparator alone, clocked through
  a level_up, showed the same within 3 to 80 us, and no solver option (reltol 1e-4, trap, Euler,
  itl4, gmin, pivtol, KLU, trtol) cured it. With the kit's hv impact-ionisation switch turned off in
  a scratch copy of the models the deck ran 100 us at every corner, so the cause is that current in
  devices of L=0.4 to 0.5u switching across 3.3 V. Every hv device that switches across the full
  supply in the comparator, level_up, level_down and the steering logic now has L=1u (W doubled).
  The comparator deck and the convert bench at tt then run through. The zero bench at tt still
  stopped once at 35 us, so part of the cause remained.
- The long zero-input run (bench zero_long) stopped at tt at 37.08 us, in reset, 9 ns after a falling
  clock edge, with the comparator's latch nodes rising together within 16 mV: in reset vint sits at
  vcm plus the OTA's offset, 0.17 mV here, and the latch passes its balance point as vcm settles.
  The same deck with the kit's impact-ionisation switch off stopped at the same instant, so this stop
  is not that current. Two changes were tried and then taken out again: the comparator's clock held
  high while the reset switch is closed (an sg13g2_or2_1 of clk and rst in the core), and a largest
  step of 5 ns in every channel bench. Each carried one stopping deck through, but in the full
  sign-off run of that design channel runs still stopped (5 of the first 20 zero-bench samples, 2 of
  the 6 drift runs, the power-up run), and the convert bench at tt, which ran through without them,
  stopped at 174.20 us; with the OR gate and 20 ns steps it stopped at 248.2 us. Without both, as
  before, the convert bench at tt ran through (+0.41 and +0.52 LSB), so the core and the benches are
  back to that state. These were `signoff sim ... convert --corner tt` runs of scratch copies.
- The stops fall in two places: 0.5 to 1.1 ns into a rising clock edge, as the kit buffer's output
  clk crosses dvdd/2 where the cosimulated controller reads it, and 6 to 12 ns after a falling edge,
  while the comparator's latch decides a small input. ngspice reports them as 'cause unrecorded' with
  a step of 1e-20 s: no node fails its convergence test, so a device keeps Newton's iteration from
  converging at any step. The same happens where nothing digital moves: with 1 fF from every node to
  ground (ngspice's cshunt) the convert deck stopped at 1.29 us, while the two level_up latches flip
  as avdd ramps. Another reltol, abstol, vntol, chgtol or XSPICE trtol carried that point through;
  gmin, trap and itl4=100 did not move it by a picosecond. A stop is a fixed point of one trajectory,
  and any change of a tolerance moves the trajectory, so no option was found that cures it rather
  than moves it. A longer output delay of the d_cosim controller (1 ns in place of 100 ps) and
  reltol=1e-4 did not cure it either. The rows whose runs stop are open in signoff/pending with this
  reason.
- In the sign-off run of commit 45c55c5, nine of the 44 channel runs stopped this way. Four of them
  were rerun from their own decks with ngspice's `set ngdebug` (zero at ss_cold sample 3, which stops
  at 3.58 us, and at ff_hot sample 7; gain at ff_hot; drift at ff_hot and -40 C): in every one the
  Newton iterations of the last step hold NaN, and ngspice names xbuf_clk.net1, the inner node of
  the bench's clock buffer, as the first NaN node (the idd run's own message names the same node).
  The clock buffer alone, driven by the same source at ff_hot for 400 us, ran through, so the NaN
  arises elsewhere in the circuit and that node is only the first one ngspice checks. Run under gdb
  with invalid-operation traps, ngspice stops first inside the kit's psp103.osdi, in a square root
  of a negative number, already at the first time step; so the compiled PSP model makes NaN in its
  normal work, and the stops are most likely such a NaN reaching a current or a derivative. At the
  stop of zero ss_cold sample 3 the comparator's clock is falling and its latch nodes are pulled
  10 mV below ground. The device that passes the NaN on is not found yet; the next step is to trap
  only NaN results of the model's outputs, instance by instance.
- Four of those stopping decks (zero at ss_cold sample 3 and ff_hot sample 7, gain at ff_hot, drift
  at ff_hot and -40 C) were then rerun from their own decks, outside sign-off, with one change each:
  with the bench's clock buffer replaced by the tester's source through 100 ohm, all four ran past
  their stops (to 12, 75, 40 and 25 us); with the buffer kept and only the controller reading the
  tester's clock, the gain run ran through and the drift run stopped at 23.70 us; with level_up's
  input device driven from an inner inverter instead of the pin, three ran through and the drift run
  stopped at 12.33 us; with psp103.va recompiled by the installed OpenVAF (the same waveforms to
  1e-10 V) the zero run ran through, the gain run stopped at 32.83 us and the drift run at 16.08 us.
  So the NaN arises at the kit's sg13g2_buf_1 that drives clk inside the whole channel (alone, on an
  inverter and 10 fF, it ran 4 ms at ss_cold and ff_hot without a stop), not in the controller's
  bridge. The channel benches are unchanged; finding which of its devices passes the NaN on, and a
  clock input that does not, comes next.
- The operating point of a channel run converged only through ngspice's transient fallback, which
  leaves latches in an arbitrary state. The channel benches now power up from zero over 2 us and start
  the transient without an operating point (uic), so every latch starts from a defined state.
- The loop bench's operating point fell back to a transient one at two corners, which does not
  short the 1e9 H path, and vint sat 0.5 to 0.7 V from vcm. Nodes that only hold charge in operation
  (gate stacks, the latch, the pedestal) left the DC problem without one solution. The bench now
  holds the comparator in reset and the pedestal precharged, and gives every node 1e12 ohm.
- The zero bench's sensor select was a single toggle flop on up, so the sensor came back on for
  the third run-up and the second judged conversion read 26. Two toggle flops and an OR now hold it
  off for three run-ups.
- At ss_cold the first zero-input conversion after a 20 nA conversion left -0.08 LSB on sum, while
  the next one left +0.32 LSB. The row judges a zero-input conversion after a zero-input one, as the
  zero code does, and the bench prints the first one beside it (first_pedestal_lsb). The sensor's
  turn-off transient behind the negative value is not analysed yet.
- The zero bench's check that the sensor is off used 0.1 nA, below the 0.11 nA of sensor-node
  leakage and charge sharing seen at ss_cold. It now uses 1 nA, which still tells off from the 20 nA
  of priming.
- Ten of the thirty zero-bench runs of the full sign-off gave no value: the measurement stopped with
  'the run-down never passes' the common level. A zero-input conversion ends with a run-down of one
  clock, which never reaches 2 LSB below the held level, so the pair has no common crossing. Such a
  pair now leaves the fractional code unmeasured (None), with a test; the zero bench takes its net
  charge from the held levels, which needs no crossing.
- The gain bench's first channel run loaded no controller: d_cosim could not open
  "$ROOT/build/cosim/controller_cosim.so", because $ROOT stood in an included file that the bench
  had not read in, and ngspice ran on without it. benches/gain.py now reads the project's includes
  into each deck, and fails on any d_cosim message that a binary failed to load.

## Release 0.2: clock gating, shared detector, loads, trim span, drawn blocks
- Comparator clock gating (design review V1, W1). cmp_en comes from a rising-edge flop decoded two
  clocks ahead (rtl/controller.sv): pulses fall in the last run-up clock, in every run-down clock
  and in two clocks after the trip. With it, the convert bench at tt read +0.12 and +0.53 LSB
  (`signoff sim signoff/felsic_ion.toml convert --corner tt`, schematic, deck of 320 us), and every
  zero-bench run that finished read zero_code 0.
- CPU with the gating and the shared detector (schematic, tt and ss_cold, this machine, 3 to 7 runs
  side by side): a zero-bench run of 135 us took about 330 CPU seconds, 0.61 s a clock, against 1.1 s
  in release 0.1; the convert bench at tt took 1264 CPU seconds for 1280 clocks, of which about 565
  in run-down, so a run-down clock costs about 1.5 s and a clock at rest about 0.6 s. The comparator's
  decision in each run-down clock is the larger share; fewer devices at each time point in that path
  is the next route. The decks now end at their last judged conversion (zero 110 us, convert 285 us,
  idd 145 us), which cuts a further 19%, 11% and 12%.
- The shared dvdd-present detector (xschem/dvdd_detect.sch, V2, W2) keeps the nine-diode divider with
  its two capacitors and the forcing device, whose drain det is now pulled up by a 0.3u/20u pMOS and
  buffered by one inverter on avdd (nodvdd) that drives one 1u/1u pull-down on each level_up's right
  node. The tap drives only the forcing device's gate. Bench shifters (avdd first over 10 us, dvdd
  absent for 50 us) read the highest shifted output at 2 uV at ss_cold once avdd is at 90%. While
  avdd itself ramps, the outputs follow it up to 2.24 V at ss_cold, until avdd/3 turns the forcing
  device on at about 2.2 V; the bench prints that as ramp_out_max_v, and no row judges it.
- Trim span (V5, W6). The stage of 95 fixed units over 112 in the diode spanned -13.6% to +15.0% of
  I0 to keep each step under 1.1% of the current it starts from, which the specification's +-15%
  span cannot give. It is now 88 fixed units over 104: Iref = I0 (88 + code)/103.5, -14.98% and
  +14.98% at the ends, each step 0.966% of I0 and at most 1.075% of 50 nA at ff.
- The ota_loop bench with each state driving up, dn, rst and pre, and the OTA biased by the bias
  block (V6): the reset state's operating point fell into the bias block's zero-current solution
  (vcm at 0.21 V). Nodesets on the bias block's nodes fixed it on the schematic, and the bench now
  prints vcm_dev_mv, judged by row ota_loop_bias. With the extraction of either drawn block in place
  of its schematic, every state's operating point fell back to ngspice's transient op and landed in
  the same zero-current state; neither resetting the circuit before each state nor taking the reset
  state first cured it. The extractions give the shorted dummies the tie rings' diffusion as
  junction area (up to 137 um2), and removing three such dummies from the OTA's extraction cured it
  in a scratch copy. The layout keys stay out of felsic_ion.toml until the bench's operating point
  holds on the extraction (signoff/pending).
- The comparator's extraction decided a 1 mV input the wrong way every time while clk's Metal2
  track lay beside preamp_n's only (2.6 fF against 0.45 fF). Each differential pair now runs either
  side of a shared middle net between avss shields, at equal lengths. Unequal gate wires of M7 and M8
  gave 0.73 fF against 0.62 fF, about 0.5 mV of offset; they now take their gates from short local
  lines.
- The OTA's rppd was not recognised by LVS, as Magic writes no EXTBlock; the script adds it. A gate
  stub of M10 at the height of the avss bus shorted first to avss. Load dummies with the gate on avss
  but source and drain on signal nets counted as four extra nMOS; every dummy now has all its
  terminals on one net.
- Stops, release 0.2. With gating, the shared detector and the loaded inputs, 2 of 10 zero runs at
  tt stopped at rising clock edges in the reset hold (runs/zero_stops_attempt1.txt); the clock pin
  loaded like the controller's clock tree moved them (one zero run and the convert run at tt
  stopped). With the bench clock from its source through 100 ohm, 2 of 20 zero runs stopped
  (runs/zero_stops_attempt2.txt). In the reset hold nothing analog switches at a rising clock edge:
  the clock gate, the controller's input gates and the bench's sources do; ngspice names node clk
  (the lowest-numbered) as the first NaN.
- Trim range over mismatch (W6; `signoff sim signoff/felsic_ion.toml trim_range`, schematic, 30
  samples a corner at 27 C): I0 against its ideal had a sigma of 0.68% at each corner (3 sigma 2.0%
  to 2.1%, within the 3.0% budget), the systematic error 0.02% to 0.16%, and the chosen code lay
  within 13 to 16 at tt, 24 to 27 at ss_cold and 3 to 6 at ff_hot. Projected to 3 sigma, the code
  nearest 50 nA is 26.3 at ss_cold (I0 46.2 nA, 2.06% low) and 3.6 at ff_hot (I0 55.4 nA, 2.02%
  high): three codes spare at each end.
- Tolerances (V4): the one setting that had finished every run of a count on release 0.1,
  reltol=1e-4, stopped 3 of 20 zero runs on this circuit at about 1.8 times the CPU
  (runs/zero_stops_attempt3.txt), against 2 of 20 at the default (runs/zero_stops_attempt2.txt). It
  is not kept; chgtol is not used. (Trap replaced gear later; see the last notes.)
- The first planted circuit fault, the detector's forcing device with its source on avss, was not
  caught in the sign-off run of commit 29666ff: with dvdd up and an input high, the level_up's 4u/1u
  input device still drives out high against the stuck pull-down, so the clock passed; only outb
  stayed high. The shifters bench now also raises pre after dvdd and judges pre_hvb, which the
  steering uses (row shifters_release_after_dvdd); with that fault it reads 3.6 V at ff_hot
  (`signoff sim ... shifters`, schematic, scratch copy). The planted fault is now the level_up
  pull-down drawn on the left node, which forces every output high while dvdd is absent.
- In that sign-off run the ota_loop bench at ff_hot reached two of its eight operating points only
  through ngspice's transient fallback; vcm stayed within 42 mV of 1.5 V and vint within 50 mV of
  vcm there, so the bias was on and the margins (88.7 degrees worst) stand, but those two points are
  not Newton solutions from the nodesets.
- Stops, attempt 4 (runs/zero_stops_attempt4.txt). The outputs of the controller's input stage
  drove nothing but their own drains, so they now carry what the synthesised netlist would hang on
  them (yosys on rtl/controller.sv with the kit's typical Liberty: 49 sg13g2_dfrbpq_1, so 136 fF of
  clock pins and about 55 fF of wire on the clock root, 15 fF on each other input), and the level_up
  outputs that no block reads end in 3 fF stubs. With those loads 2 of 30 zero runs still stopped
  (ss_cold samples 2 and 7, both at the first time point of a rising clock edge in the reset hold).
  A copy of the kit's psp103.va, compiled outside the project with a $strobe of any terminal voltage
  above 20 V or any NaN, showed the mechanism in the stop at ss_cold sample 7: after the breakpoint
  where the clock edge begins, ngspice tried one 2 ns step, the whole edge at once (a tenth of the
  20 ns step before it). Within that step's 100 Newton iterations the latch nodes of the kit's clock
  gate sg13g2_lgcp_1 went to hundreds and then thousands of volts, a device returned NaN, and every
  retry with a shorter step started from that NaN. The same excursion ended in convergence at the
  ends of earlier edges, in the clock gate, the clock's level_up and the comparator's latch. Drawing
  each clock edge as eight segments (a breakpoint every 0.25 ns) carried that deck past its stop but
  stopped another (tt sample 1 at 1.95 us, in the supply ramp), so the bench keeps the plain pulse.
  The circuit's solution is sound at every stop; Newton without voltage limiting in the kit's PSP
  model leaves it, at a latch, on a step that the simulator chose.
- Iref now comes from the core's own reference: each channel deck saves the operating-point outputs
  ids and idb of the reference's sink cascode (the device that delivers Iref to isink) and writes
  their sum as iref_core. The replica reference on its own supply, with a mismatch draw of its own
  and its sink held at sum by a controlled source, is gone, and so are the bench's kit buffers on
  rst_n, run and the five trim pins (sources through 100 ohm and 1 kohm now). That is 61 of 353
  devices a time point: a 40 us zero deck at tt (sample 1, schematic, with the loads above) took 70
  to 74 CPU seconds against 91 before (this machine, 4 to 12 runs side by side). Removing devices
  before the core changes the order of the seeded mismatch draw, so sample k of a row is a different
  draw from sample k of earlier runs.
- Drawn blocks in the channel. With both layout keys in felsic_ion.toml, the ota_loop bench's
  run-up operating point failed at tt (gmin and source stepping, then ngspice's transient op into
  the bias block's zero-current state). Bisected by hand on that deck: the OTA's extraction with the
  comparator's schematic converged; the comparator's extraction failed, and converged once its
  parasitic capacitors were taken out, which do not enter a DC solution but change the matrix and
  its pivots. The junction areas that the extraction gives the dummies (up to 137 um2, named in an
  earlier note) were not the cause: set to 1 um2 they changed nothing. With rshunt = 1e11 ohm in
  place of 1e12 every state converged at tt and ss_cold, and at ff_hot the points that fell back to
  the transient op kept the bias on (vcm within 42 mV of 1.5 V); 15 pA at sum against the 57.5 nA of
  run-down. The extraction costs about 7% of CPU in the channel (the same 40 us deck: 69.9 s with the
  schematics, 74.7 s with both extractions, side by side).
- Tolerances, again (V4, W4; runs/tolerance_trap.txt). method=trap in place of gear, both with
  xtrtol=7, cut the Newton iterations of a 40 us zero deck by a third (31,273 against 46,436; 61 CPU
  seconds against 91) and its rejected time points from 2,203 to 1,232. On the convert bench at tt
  the four fractional codes moved by 0.016 to 0.038 LSB against a run with gear and reltol=1e-4, within
  the 0.05 LSB allowed, and over the same 20 zero runs (tt and ss_cold) trap stopped 1 against 2 with
  gear (runs/zero_stops_attempt5.txt). The sign-off and the crossings now run with method=trap. With
  it the shifters bench's highest output while dvdd is absent reads about 2 mV at the crossings, where
  gear read a few uV: trap's lack of damping on a node held by a pull-down, far below the 0.3 V row.
- make zero-long (R3, tt, nominal, gear, both drawn blocks extracted; that record, runs/zero_long_tt.txt, is replaced by release 0.4's runs/zero_long.txt). After
  the priming conversion and fifty zero-input conversions, the conversion at 10% read 26 against an
  ideal 25.36 (+0.64 LSB for a single code), the zero-input codes were 0 to 2 (mean 0.32, the pedestal
  of about 0.3 LSB a conversion coming out as a count now and then), vint's held level stayed within
  1.68 LSB and ended 0.05 LSB from where it began: the net charge of a zero-input conversion does not
  accumulate. The bench's post first failed because the deck runs on past the judged conversion; it
  now judges the last conversion at 10%, with tests on an ideal channel.
- Crossings with the comparator's decision time on its extraction (doc/crossings.md, make crossings):
  9.2 to 12.6 ns against 80 ns. With gear the shifters bench stopped at one crossing (ss_cold with the
  passives at bcs, 'timestep too small' at a clock edge on the bench's kit buffer); with trap every
  crossing finished.
- The clean-clone CI run of commit d653635 (extracted OTA and comparator in every channel bench,
  method=trap): .ci/run in 1754 s; every run within 12 minutes, the slowest the convert run at ff_hot
  (676 s, 8 runs side by side on 8 cores); about 0.36 s a clock at rest and 0.85 s a run-down clock
  at tt. 3 of 44 channel runs stopped (zero tt sample 7 at 7.95 us, gain at ff_hot at 9.7 us, power_up
  at 246.5 us); the convert, drift and idd runs all finished, and every row they feed is met.
- make seeds (runs/seeds_zero.txt; the zero bench on seed 2, 20 more mismatch samples a corner, OTA and
  comparator extracted, method=trap; 175 CPU minutes, 24 minutes on 8 cores): 4 of 60 runs stopped
  (tt 3, ss_cold 1, each at a rising clock edge, 12.70 to 58.70 us). Every run that finished read
  zero_code 0; the pedestal read 0.25 to 0.42 LSB at tt, 0.28 to 0.45 at ss_cold and 0.29 to 0.44 at
  ff_hot. A figure, not a gate: with the 30 runs of the sign-off, 5 of 90 zero runs stop.


## Release 0.3: model, trim tool, controller bench and flow
- The real-number model (model/felsic_ion_model.sv) wraps rtl/controller.sv itself. Between clock
  edges vint moves by (Iref dn - Iin up) T / Cint, a pedestal packet leaves sum as each run-up begins,
  and the comparator samples vint against vcm plus its offset at the gated clock's falling edge, with
  its delay. Its parameters come from three block runs at the corner (felsic_ion/model.py): the
  reference alone at every trim code (benches/trim_search.spice), the integrator with the steering,
  reference, dump buffer, bias and level_ups through two zero-input conversions and a run-down of 8
  clocks (benches/model_pedestal.spice: Cint, vcm, pedestal), and the comparator with its level_down
  (benches/model_comparator.spice: trip point and delay). The model writes the channel benches' table,
  so its fractional codes come from the same code as the transistors'.
- The pedestal block run first read vint alone and gave 0.74 and 0.11 LSB for two conversions in a
  row. vcm, and sum with it, moves by about a millivolt as the dump buffer's load steps at the ends of
  run-up and run-down and recovers over some 30 clocks, and vint follows. The charge on Cint is
  vint - sum: read so, the two conversions give 0.47 and 0.38 LSB at tt, and the second (after a
  zero-input conversion, as the zero_pedestal row defines it) is the model's parameter. A first
  version with three run-down clocks a conversion held vint 10 to 20 mV above sum, where the reset
  switch leaks more than at the few millivolts that the channel holds; one clock a conversion keeps
  it there.
- The comparator block run first stepped inp to 1 mV below inn after twenty decisions above: that
  decision still read high. The steps at 1 mV now come first, as in benches/cmp_decision.spice, and
  the trip point comes from a rising ramp, as vint meets it in a run-down (-0.13 mV at tt). Through
  the 10 kohm of benches/cmp_decision.spice the inputs sat 0.5 to 1.1 mV from their sources, from the
  comparator's own input current each clock; this run feeds them through 100 ohm.
- The first model compared vint in a process of its own at the falling edge, which Icarus ran before
  the integrator's step at that edge, so the comparator decided on vint half a clock old (found by the
  controller's bench). The decision is now taken in the integrator's step. The fractional codes did
  not move (they follow the charge balance), the integer codes moved by one where a trip fell in that
  half clock.
- Model against transistors (bench model, trim code 16, the model fed the currents that the sensor
  gave over each run-up; signoff sim at tt, OTA and comparator extracted, fractional codes on vint
  alone): +0.09, +0.08 and +0.07 LSB at 10%, 50% and 90% of full scale. The model holds no leakage, no vcm movement and no charge
  injection beyond the pedestal block run, so its INL is zero by construction; the INL row reads the
  model, as the specification words it.
- The trim tool (felsic_ion/trim.py) takes the gain at trim code 31 from two records of 32 conversions
  and picks the code nearest 64 / 50 nA through the reference's law Iref(code) = Iref(31)(88 + code)/119.
  On the model at tt it chose code 15 and predicted -0.27%; the channel in transistors at that code
  read -0.28% (signoff sim gain at tt, extracted OTA and comparator, fractional codes on vint alone)
  and -0.31% in the clean-clone CI run of 57d86e5 (on vint - sum).
- The trim tool on the model at each corner is checked against the model's own gain with the row
  trim_model_gain (bench inl): half the largest trim step plus 0.2% for the law. The planted fault
  tests/faults/reference_trim_bit3_units.patch draws trim bit 3 with four unit fingers: Iref no longer
  follows the law, and at tt the tool's code left the model's gain at -3.10% (signoff sim inl on a
  patched copy). The first INL sweep began at 1% of full scale and, with that fault, lost the second
  conversion's fractional code: a run-down of two or three clocks does not pass the common level
  (felsic_ion.conversion). The sweep runs from 4% to 99%.
- The ngspice runs of the command benches (felsic_ion/spice.py) keep stderr in a file of their own:
  at ss_cold the reference's operating point at code 26 needed gmin stepping, whose note landed inside
  an echoed line of the trim search and voided the run.
- The controller's bench (logic/controller_tb.sv) runs around the model and checks every clock with
  a scoreboard from the architecture. A one-clock-short hold stays inside the synchronisers' two
  clocks of allowance and is not caught; every other slip tried on a copy was. The kit's stock
  OpenROAD flow (flow/) routes the controller with no violation; hold slack is thin at the fast
  corner (0.10 ns, the repair margin, on rst_n's removal path).
- The fractional code now cuts both run-downs at a common level of vint - sum, not of vint
  (felsic_ion/conversion.py; the held levels and the LSB step of the pedestal follow). The model bench
  at ss_cold read +0.46 LSB at 10% with vint alone: the judged conversion's crossings lay in the
  priming run-down (sum 1.4 mV below vcm) and in its own (0.7 mV below, vcm 1.1 mV higher), and vint
  carried both moves. Read on vint - sum, the model's errors at the three inputs were +0.04, +0.07,
  +0.07 LSB at tt, +0.09, +0.12, +0.15 at ss_cold and +0.06, +0.09, +0.10 at ff_hot (the same
  transistor runs, recomputed). vint - vcm gave the same within 0.01 LSB.
- Stops, attempt 6 (runs/zero_stops_attempt6.txt). A corner 50 ps into each rising clock edge makes
  ngspice's first step onto the edge 5 ps. The gain run at ff_hot, which had stopped at 9.7 us in every
  run, finished (+0.39%); zero tt sample 7 stopped at 7.95 us as before and the power-up run at
  251.45 us, each at the start of a rising edge with a 5 ps step, so the step across the edge is not
  the whole cause. In zero tt sample 3 the clock gate's latch flipped back at a rising edge with its
  input steady for 250 ns, and the controller read the comparator's power-up state: a result we do not
  trust, so the change is not kept.
- Stops, attempt 7 (runs/zero_stops_attempt7.txt). signoff extracts a kit cell from the kit's own
  layout, so the clock gate's stacked inner nodes can carry their drawn capacitance. With
  sg13g2_lgcp_1 from its layout, the zero bench at tt (sample 7 among them) and the power-up run
  finished (+0.63 LSB after the late avdd and after the dip), but the gain run at ff_hot stopped at
  122.2 us in place of 9.7 us; with the four kit cells from their layouts it stopped at 3.3 us, and
  two zero runs at tt stopped. The stops move with every change to the matrix; none of these ends them.
- The model bench's channel deck first ended at 215 us: at ss_cold the third judged conversion ends at
  about 226 us, so the run gave two valid conversions and failed; it now ends at 232 us. At ff_hot
  that length let a fourth conversion finish, at 10% again because the bench's two-bit count of
  run-ups wrapped, and the first CI run failed the row on the count; the bench now judges the first
  three valid conversions and checks that their currents rise.

## Release 0.4: the trim from integer codes, the run-up decision's history, first valid
- The trim tool read each conversion's fractional code, which no pin gives. It now reads 32 codes
  with valid and ovr at each tester current and takes the gain from their means; with the residue
  carried a mean is within 1/32 LSB, so the gain is within about 0.04% (tests/test_trim.py, on codes
  of an ideal dual-slope converter). The model writes its records from its pins. The inl bench
  (`signoff sim signoff/felsic_ion.toml inl`, model from block runs with the OTA and comparator
  extracted, the other blocks schematic) read trim codes 15, 24 and 5 and model gain errors -0.285%
  at tt, -0.036% at ss_cold and +0.406% at ff_hot; with the planted trim-bit fault on a copy, -3.10%
  at tt (code 18). The gain bench at tt (the same blocks extracted) took code 15 from the tool
  (predicted -0.272%) and read -0.304% on the channel in transistors; the drift bench and the gain
  bench at ss_cold and ff_hot were not rerun.
- The model's test of a garbled parameter file passed on any BenchError, so it passed in a clone
  where build/model/conversions.vvp was missing. A failed model run now reports its FATAL line, the
  tests match their messages, and `make test` builds the model first.
- cmp_en is decoded from runup_count 59, so the comparator decides in run-up clocks 61 and 62 before
  the run-up's own decision in clock 63, as it does through a run-down. The controller's bench
  requires those two pulses; the release 0.3 decode (from 61) fails it in every conversion. The zero
  bench at tt (OTA and comparator extracted) on two mismatch samples with this controller read zero_code 0 and pedestals of 0.284
  and 0.301 LSB; the other channel benches were not rerun.
- The bench's first case with the comparator's offset at +7.5 mV put the offset back between two
  conversions, and the next code read 75 clocks where 76.8 were expected: the trip point had moved
  1.9 LSB. The offset now changes only inside a hold. With a zero input after a hold the first valid
  came after 1 conversion at +7.5 mV and after 5 at -7.5 mV, 4 without a run-down and the priming
  one (pedestal 0.38 LSB, 1.5 mV a conversion; logic/run.sh). Four conversions at 260 nA gave one valid pulse, with ovr, and back at
  100 nA valid returned at the second conversion.
- cmp's input delay in flow/constraint.sdc is 82% of the period: a decision of little overdrive can
  reach cmp 80 ns after the falling sampling edge, 205 ns after the rising edge. The flow (flow/run.sh)
  closed with 43.84 ns setup slack at the slow corner, on cmp to the dn flop, and 0.099 ns hold slack
  at the fast corner, on rst_n's removal path as before.
- Every whole-channel deck now runs through felsic_ion/ladder.py. A run that ngspice ends with
  'Timestep too small' runs again from t = 0 with its largest step halved (20, 10, 5 ns), at most
  twice; the first run that finishes gives the figures and the record ladder.txt in its folder keeps
  every try with its CPU seconds and the time of each stop. Only the stop decides: any other
  failure, or a finished run with a figure out of its row, is never rerun. The first real case came
  on the convert bench's 90% deck at ss_cold (`signoff sim signoff/felsic_ion.toml convert --corner
  ss_cold`, OTA and comparator extracted): it stopped at 71.2 us after 110 CPU s at 20 ns and
  finished at 10 ns (558 CPU s, code error +0.36 LSB).
- The convert bench runs a 10% deck and a 90% deck, each with its own priming; the 90% deck primes at
  10%, so that its priming run-down is short. The split does not bring the 90% deck within 6 CPU
  minutes: its first try took 527 s at tt and 551 s at ff_hot (the 10% deck 200 and 221 s), because
  its two judged conversions are 456 run-down clocks. A run-down clock takes about 75 accepted time
  points against 45 for a clock at rest, almost all within a few nanoseconds of the two clock edges,
  and each time point costs about 9 ms of device evaluation. The largest step hardly matters: the
  10 ns rerun at ss_cold took about what a 20 ns first try takes.
- The first runs of the convert bench's 90% deck counted its run-ups with one toggle flop, which
  moved the sensor back to 10% after the second run-up, so the second judged conversion was at 10%
  and the post refused the pair. A second flop and an OR hold the sensor at 90% from the first
  run-up's end to the deck's end.
- With this release's bias, ready comes about 2 us later at ss_cold, and the channel decks that end
  shortly after their last judged event lost their margin: the zero bench's next run-up began at
  108.7 us against a 110 us end, the convert bench's third valid pulse at 10% came at 122.3 us
  against 125 us (ss_cold, nominal). The zero, convert, gain and model decks now end 5 to 8 us later.
- In the CI run of 41b0a53, the first with the ladder, 3 of 50 channel decks stopped once and
  finished at 10 ns: zero tt samples 3 and 9 (42.20 and 7.95 us) and the gain run at ff_hot
  (50.83 us). The same zero runs stopped in the same places in `make zero-long`'s zero bench, as a
  stop belongs to one step history. That run's .ci/run took 42 minutes: signoff starts the runs in
  the order of the rows, so the convert bench's two decks, run one after the other, and the
  power-up run came last. The convert bench now runs its decks side by side, each deck's CPU taken
  from its own process (wait4).
- The channel decks of that run took 227 CPU minutes (zero 95, drift 40, convert 33, gain 26, model
  22, power_up 6.5, idd 4.5, from the ladder records); the block runs of the command benches and the
  other benches come on top. A release 0.3 zero run took 132 to 162 s, one now 170 to 216 s: the
  comparator's preamplifier switches add about 7% (zero bench at tt, nominal), and the deck ends
  5 us later. On a machine of 2 cores the sign-off alone would take about two hours.
- The convert bench's largest step of vcm at a decision edge in the 90% run-downs rose at ff_hot from
  0.89 mV (release 0.3) to 1.58 mV, above the comparator's 1 mV budget, with 0.71 and 0.49 mV at tt
  and ss_cold. The comparator's own bench, whose vcm has no OTA or dump-buffer input gates, reads
  0.45 mV there. Its cause and fix are in the last section, "kickback on vcm in the run-downs".
- `make zero-long` (runs/zero_long.txt; thirty zero-input conversions at each corner on the zero
  bench's sample with the largest pedestal there, 0.38 to 0.42 LSB; OTA and comparator extracted)
  read a highest zero-input code of 2 at every corner, with mean codes of 0.37 to 0.43, as the
  release 0.3 run at tt did, so the preamplifier short and cmp_en from clock 59 did not end it. The
  cause is the comparator's lag on a ramp: its preamplifier follows vint with a time constant of 30
  to 45 ns, and vint rises 3.9 mV a clock in run-down, so the trip point there lies 0.5 to 0.7 mV
  (0.13 to 0.18 LSB) above the trip point on a flat vint. A zero-input run-up ends up to one pedestal
  below the flat trip point; the first run-down decision, half a clock later, sees vint 0.5 LSB
  higher, and reads 'below' again when the run-up ended more than 0.32 to 0.37 LSB below, so the
  samples with the largest pedestals take two clocks now and then. Either a designed pedestal of
  about 0.2 LSB or a preamplifier with a time constant under 15 ns would keep every such code at 0 or
  1; neither was tried in this release.
- The clean-clone CI run of 55032cf, with the convert bench's decks side by side, took 44 minutes
  (2617 s) and gave the same values.csv as the run of 41b0a53, with the same three stops. Its last
  six minutes were the power-up run alone: signoff starts the runs in the order of the rows, and the
  power-up rows come last. The 90% deck beside the 10% deck took 518 to 588 CPU s against 443 to
  506 s alone.

## bias: vcm at the crossings and the DC start (release 0.4)
- vcm sat 97.0 mV from 1.5 V at ss, -40 C, 3.0 V with the passives at bcs, and 92.9 mV below it
  at ff, 85 C, 3.6 V with them at wcs (operating points of the bias alone, schematic, scratch deck).
  Centring alone could not help, as the two crossings sat on either side. vcm multiplies one Vgs, so
  the Vth spread of sg13_hv_nmos alone moves it by about +-80 mV from ss to ff. The multiplier pair
  and the Vgs device also ran in moderate inversion, so vcm followed rppd's corner by about 23 mV
  either way, and the crossings pair ss with bcs and ff with wcs.
- Mdiode, Mwide and the sinks are now four times wider and Mvgs eight times, all in weak inversion.
  Rdegeneration is 116 kohm for the same 0.5 uA, Rptat is 590 kohm and k is 1.76. That gives about
  +0.3 mV/K at tt (-16.2, +10.8 and +19.9 mV from 1.5 V at -40, 27 and 85 C), which centres the slow
  cold corners against the fast hot ones. ota_loop (tt, ss_cold, ff_hot, bias schematic, OTA
  extracted) reads 10.8, 44.0 and 38.0 mV. `make crossings` reads 66.1 mV at ss_cold_passives_bcs,
  66.3 at ff_hot_passives_wcs, 52.1 at ss_cold_3v6 and 46.9 at ff_hot_3v0. Over 30 mismatch samples
  at ss_cold, vcm_dev_mv spans 30.7 to 64.8 mV (sigma 8.5 mV, worst sample 3).
- This trades the corners that pair slow with hot. The loop bench with --at temp=85 at ss_cold
  (3.0 V, wcs) reads +77.1 mV, and +64.6 to +96.4 mV over 30 mismatch samples. At ff_hot with
  temp=-40 it reads -78.1 mV, and -57.7 to -90.8 mV over the 19 samples that ran before we stopped
  that run. The former bias read +64.2 and -57.8 mV there (bias alone, scratch). A 1.5 V made from one
  Vgs spends about 80 mV of the 100 mV on the Vth spread alone, which leaves about 20 mV for
  temperature, passives and mismatch.
- The device area of the bias rose from 5,024 to 8,143 um2 (felsic_ion/area.py), mostly in the four
  sinks and Mwide.
- The start keeper was off (gate on avdd), so the bias started only from avdd's slew through Ckick
  or from leakage. bench startup_dc releases it from its zero-current state with avdd steady and gmin
  at 1e-15 (`make startup-dc`, runs/startup_dc.txt). The former bias never started at ss_cold
  (vcm 0.5 uV after 100 ms) and started from leakage after 15.2 ms at tt and 122 us at ff_hot. On 1 ms
  and 100 ms ramps it did start at all three corners, at gmin 1e-15 too, through 5 pA of ramp
  coupling at ss_cold and leakage at ff_hot. So slow ramps alone do not show a DC start path.
- The keepers are now two pMOS of 0.3u/50u in series with their gates on vcm. They pass 0.3 uA while
  vcm is low and 30 to 100 nA in operation (62 nA at tt), which Mstart_clear (1x Mdiode, 0.5 uA)
  sinks with start below 7 mV (scratch operating points). startup_dc now starts in 0.96 to 1.18 us
  at the three corners, and startup_slow settles before the end of either ramp (0 us, 3.2 to 3.4 CPU
  seconds a corner for both ramps, model loading included). startup settles in 5.6, 5.8 and 5.0 us
  at tt, ss_cold and ff_hot. The fault tests/faults/bias_keeper_off.patch (gates back on avdd) fails bias_start_dc at every
  corner.
- vcm now sags further in the dip's 1 us fall (1.44 V against 1.52 V at 61 us, startup bench at
  ss_cold), so the supply detector, whose pMOS has its gate on vcm, trips later: ready fell at
  61.01 us, with avdd already at 1.5 V, against 60.74 us before. Its second rise was
  then the crossing as it followed avdd down, and dip_ready_us read -5.97 us. The bench now takes
  ready's first rise after 62 us (28.3 us after the dip, as before).

## Release 0.4: the comparator's preamplifier reset, memory bench and bias-fed benches

- Looking for the comparator's memory (design review X3) with decks of the comparator alone (not
  kept; inputs through 100 ohm, ideal 0.75 uA, 20 decisions at +1 mV or -1 mV, then a ramp of
  0.033 mV a decision through the trip point): the comparator of commit 16d05d6 tripped at the same
  offset after twenty decisions high as after twenty low, within one ramp step, on its schematic at
  tt (0.00 mV) and on its extraction at tt (-0.27 mV), ss_cold (-0.27 mV) and ff_hot (-0.27 and
  -0.30 mV); through 10 kohm at tt, -0.30 mV both ways. Twenty decisions at +1 mV and then -1 mV set
  65 ns before the sampling edge read low at tt (100 ohm) and at ss_cold (10 kohm), on the
  extraction: the preamplifier's output covered 78% and 88% of its swing in those 65 ns. The latch
  is reset every clock, and the only state the comparator keeps from one clock to the next is the
  preamplifier's output, which settles with a time constant of 30 to 45 ns: a decision carries a few
  per cent of the input of the clock before, and no trace of the decisions before that. The failing
  case of the release-0.3 block run is not reproduced by this netlist.
- The preamplifier's outputs are now shorted after every decision (M39, M40 across preamp_p and
  preamp_n, gated by done_p = not set_n and done_n = not reset_n, M35 to M38) until the next rising
  clock edge, and stay shorted while the clock rests low between decisions. Each decision starts from
  the same preamplifier state 125 ns before its sampling edge, whatever came before. A switch closed
  during the clock's reset phase instead would open at the sampling edge itself and leave the latch a
  preamplifier output that starts from zero while it decides. Gating the two switches straight from
  decide_p and decide_n (no inverters) shorted the preamplifier while the latch was still
  regenerating: at +1 mV the schematic read 1, 0, 0, 1, 0, 0 at ss_cold (memory bench), so the
  switches wait for set_n or reset_n, whose inverters trip near 2 V.
- The switches' gate lines first ran two and three tracks below latch_tail, which floats in the
  reset phase: the falling done line pulled it, and latch_tail at the sampling edge read 1.977 V
  after a decision high and 1.946 V after a decision low (extraction, ss_cold, the step deck above).
  With done_p and done_n at the bottom of the channel it reads 1.990 and 1.987 V. They first ran the
  same length, as the pairs do (6.84 uA at tt, below); each now runs from its inverter to its switch.
- Memory figure, benches/cmp_memory.spice with benches/cmp_memory_post.py, row cmp_memory of
  signoff/comparator.toml (signoff run, extracted, vcm and bias from the bias block): 0.020, 0.000
  and 0.000 mV at tt, ss_cold and ff_hot (trip points -0.144 and -0.124, -0.024, -0.204 mV), within
  the ramp's step of 0.02 mV. The comparator of commit 16d05d6 on the same bench (signoff sim of its
  own layout): 0.000, 0.020 and 0.000 mV. The row holds both; it does not tell them apart.
- The same bench prints the preamplifier's gain at the sampling edge, 13.44, 10.22 and 15.38
  (16d05d6: 14.15, 10.50, 16.29; the loss is the settling from the short), and the largest step of
  vcm within 50 ns of a sampling edge, 0.21, 0.90 and 0.24 mV (16d05d6: 0.19, 0.90, 0.23), with vcm
  on its 4 pF and without the OTA's and the dump buffer's input gates. At ss_cold the gain is 2% and
  the kickback 10% from their limits.
- What differs between the run-up decision and the run-down ones is the slope of vint. A deck of
  fast ramps (not kept: inp rising at 3.9 mV a clock, as vint in a run-down, 24 ramps staggered by
  0.16 mV, extraction, tt) put the trip point between +0.34 and +0.50 mV for both comparators,
  against -0.12 to -0.14 mV (new) and -0.24 mV (16d05d6) on the slow ramps: the preamplifier's lag
  on the run-down slope, 0.5 to 0.7 mV, which the reset does not change. A run-up decision on a
  flat vint compares against the slow-ramp trip point.
- The comparator's benches now take vcm and ib_cmp from the bias block (build/bias.spice, its other
  outputs into their blocks' diode-connected pMOS). vcm settles slowly after the 1 us supply ramp:
  1.5015 V at the first sampling edge at 10 us against a mean of 1.5090 V from 10 to 70 us (tt), so
  inp follows vcm through a 20 ns lag and the offsets are taken against it.
- Supply current of the comparator biased by the bias block, clocked in every one of cmp_decision's
  three clocks (extracted): 6.76, 5.31 and 8.47 uA at tt, ss_cold and ff_hot, against 6.26, 4.85
  and 7.90 uA for commit 16d05d6 (signoff sim cmp_decision). The static part is three times ib_cmp,
  which the bias block sets to 1.05 uA at tt (cmp_decision with a sense source on ib, comparator
  schematic) where the bench fed 0.75 uA before; the rest is the switching of the latch and its
  wires at 4 MHz, of which the inverters and done lines add 0.46 to 0.57 uA. Clocked in every
  clock, the comparator meets the plan's 6 uA at ss_cold only, before and after this change; the
  clock gating keeps it at rest outside the run-down and the last run-up clocks.
- The channel with the comparator extracted (nominal, tt; the comparator of 16d05d6 from its own
  layout beside it): signoff sim zero read zero_code 0 and a pedestal of 0.310 LSB (0.312), 169 CPU
  seconds; signoff sim model gave the comparator block run an offset of -0.129 mV and a delay of
  11.2 ns (10.4), and the model minus the transistors read +0.05, +0.09 and +0.15 LSB at 10%, 50%
  and 90% (+0.04, +0.08, +0.08), 631 CPU seconds. The noise bench (tt, ss_cold, ff_hot) puts the
  comparator's sampled noise at 125, 123 and 129 uV rms.

## Release 0.4: kickback on vcm in the run-downs

- The convert bench's vcm_kickback_mv (the largest step of vcm within 50 ns of a decision edge in
  the 90% run-downs) read 1.58 mV at ff_hot in the clean-clone CI run of 55032cf, 0.71 and 0.49 mV
  at tt and ss_cold, against the comparator's 1 mV budget (0.89 mV at ff_hot in release 0.3).
  `signoff sim signoff/felsic_ion.toml convert --corner ff_hot` at 4a9c835 (OTA and comparator
  extracted) read 1.580 mV: -1.09 to -1.57 mV at +15 ns in the decisions with vint more than 0.78 V
  below vcm, +0.71 to +0.92 mV at +10 ns from 0.70 to 0.49 V below, 0.59 mV or less nearer the trip
  point, 0.31 mV at it.
- Cause: the preamplifier's input pair leaves saturation when vint lies far below vcm. M4 then
  carries the whole tail current into its 0.3u/5u diode load, which lifts preamp_p to 1.51 V at
  ff_hot (1.39 V at tt, 1.28 V at ss_cold), up to tail itself: M4's source-drain voltage read 19, 23
  and 65 mV at vint = 0.5 V at ff_hot, tt and ss_cold (DC sweeps of the comparator schematic fed by
  the bias block, clock high, not kept), so tail follows preamp_p. At a decision the latch's rising
  latch_tail lifts preamp_p and tail by 0.12 V, and the short (M39, M40) then drops them to the
  shorted level: tail went from 1.53 V before the edge to 1.65 V at +10 ns and 1.27 V at +15 ns
  (scratch copy below).
- Path, on a scratch copy of the 90% deck (not kept: priming at 90%, cut after 19 run-down clocks,
  vcm split into its loads by 0 V sources, ff_hot, OTA and comparator extracted), at the step of
  -1.54 mV at +15 ns: 6.0 fC left vcm through the OTA's input gate and 0.9 fC through the
  comparator's inn, while the dump buffer's input gate gave 0.9 fC back; the bias's own gates on vcm
  (cascodes, keepers, supply sense) and its source moved less than 0.2 fC each. tail's swing reaches
  vint through M4's gate (-18 mV), sum through Cint (-16 mV), and vcm through the OTA's 80u/4u pair,
  whose tail follows sum and whose vcm device couples its whole gate to that tail. The OTA pulls sum
  back within about 30 ns; the comparator's inn then holds 2.9 fC until the next rising edge. With
  M39 and M40 held off on the same copy, the step was +0.96 mV at +10 ns: the latch's kick through
  the same triode tail, which gave release 0.3 its 0.89 mV, so the bias of this release adds no more
  than the difference.
- Why the channel's step is 3 to 6 times the block's: the comparator's own bench decides within 1 mV
  of vcm, where both input devices are saturated and tail sits a Vsg above vcm, and it drives inp
  through 100 ohm, so neither the triode tail nor the path through vint and the OTA exists there.
  Its printed vcm_kickback_mv, 0.66, 0.81 and 0.45 mV at tt, ss_cold and ff_hot (`signoff run
  signoff/comparator.toml` at 4a9c835, extracted), is not a kick either: it is the step at the first
  sampling edge at 10 us, while vcm still settles from the bias's start, and it falls edge by edge;
  a steady decision there moves vcm by 0.07 to 0.15 mV.
- Fix: M4 and M5 have their bulk on avdd, their N-well tied to the avdd rail in
  layout/comparator.tcl, with tail reaching its track from each source. The body effect raises their
  Vsg, so the pair stays saturated down to vint = 0.35 V at ff_hot: M4's source-drain voltage at
  vint = 0.5 V reads 311, 424 and 528 mV at ff_hot, tt and ss_cold (DC, schematic, as above), and on
  the scratch copy tail stays within 20 mV through the latch's kick and the short. The bulk had been
  on tail for headroom at 3.0 V: at ss_cold, 3.0 V, with both inputs at 1.5 V, tail now sits at 2.51
  V against 2.30 V, and the tail current stays within 0.5% of its value up to a common mode of 1.8 V
  (DC, schematic).
- After: vcm_kickback_mv reads 0.511, 0.473 and 0.575 mV at tt, ss_cold and ff_hot (`signoff sim
  signoff/felsic_ion.toml convert --corner CORNER`, OTA and comparator extracted), the same over the
  whole run-down (+0.47 to +0.57 mV at +29 to +43 ns) and 0.10 to 0.21 mV at the trip point. What is
  left is M5's gate-drain overlap as the short lifts preamp_n by about 1 V: 2.6 fC through inn on
  the scratch copy. A row of the project's own, cmp_kickback, now limits the figure to 1 mV at every
  corner, and the open item leaves signoff/pending.
- The comparator's rows (`signoff run signoff/comparator.toml`, extracted, DRC clean, LVS matched;
  at 4a9c835, then with this change): cmp_decision 11.52, 12.74 and 10.75 ns, then 11.43, 12.66 and
  10.73 ns at tt, ss_cold and ff_hot; cmp_memory 0.000, 0.020 and 0.000 mV, then 0.000, 0.020 and
  0.020 mV (one step of the ramp); preamplifier gain 14.50, 12.15 and 16.01, then 14.75, 12.25 and
  16.42; the crossings of benches/crossings.toml give cmp_decision 9.94 to 13.75 ns (13.73 in
  doc/crossings.md). The noise bench puts the comparator's sampled noise at 121.1, 120.7 and 122.7
  uV rms (125.3, 123.3 and 128.6 uV at 4a9c835) and the input-referred total at 0.071 LSB rms;
  ota_loop reads margins of 90.4, 91.9 and 87.4 degrees and vcm from 1.5 V as before (`signoff sim
  signoff/felsic_ion.toml ota_loop noise`). In the convert runs above, the fractional codes minus 64
  Iin/Iref moved by +0.02 to +0.06 LSB at ff_hot (+0.40 and +0.41, +0.32 and +0.33 at 10% and 90%),
  and the 10% deck at tt stopped once at 22.2 us and finished at 10 ns (ladder).

## Release 0.4: a zero input reads 0 or 1 (dump buffer on sum, pedestal from vref, run-up offset)

- The pedestal's spread over mismatch samples is the sensor's share: in the zero runs of the
  clean-clone CI run of 55032cf (30 runs, OTA and comparator extracted) the pedestal followed
  dump - sum as printed by the zero bench with a correlation of 0.96 to 0.99 and 0.070 to 0.076 LSB
  a mV at each corner (0.9 pF), with 0.006 to 0.012 LSB left over; dump - sum had a sigma of 0.64 mV,
  from the OTA's offset (sum - vcm, sigma 0.45 mV) and the dump buffer's (dump - vcm, 0.5 mV)
  together. The designed packet, 2.5 fF x (avdd - vcm), sat on top of it: 0.21 to 0.47 LSB over the
  60 runs of runs/seeds_zero.txt.
- The dump buffer now follows sum, not vcm (spice/felsic_ion_core.spice), so dump - sum is the
  buffer's own offset; its pair is 60u/12u (was 60u/8u) and its loads 3u/14u (3u/10u). Loads of
  3u/20u cost 14 degrees at ff_hot (64.4 against 78.8); at 14u dump_loop reads 76.7 / 85.5 / 68.6
  degrees at tt / ss_cold / ff_hot (`signoff sim signoff/felsic_ion.toml dump_loop`, schematic).
  The buffer's input gate now loads sum: ota_loop reads 85.6 / 87.3 / 81.7 degrees and a unity-gain
  frequency of 1.1 to 1.95 MHz (`signoff sim ... ota_loop --samples 0`, schematic), and the
  integrator answers a little later (below).
- The pedestal is now CP x vref: CP's top plate sits on dump and its bottom plate on avss during
  pre; in the run-up the top plate goes to sum and then, on up_late, the bottom plate to vref
  (xschem/steering.sch). vref is the reference's own input, so the packet no longer follows avdd, and
  MPB_R opens after the top plate has left sum. CP is 1.58 um square (3.75 fF, 0.15 LSB); with the
  switches' charge the pedestal reads 0.21 LSB at tt. A first CP of 2.04 um gave 0.31 LSB (zero at
  tt, 10 samples, run build/signoff/ped1_zero_tt, dump buffer then 60u/12u and 3u/20u).
- With those two changes the zero bench (10 samples a corner, OTA and comparator extracted, run
  ped2_zero) read pedestals of 0.135 to 0.280 LSB (sigma 0.035 to 0.038) and dump - sum with a sigma
  of 0.36 to 0.38 mV; zero_code 0 everywhere. `make zero-long` on that circuit (the second attempt,
  runs/zero_long_attempt2.txt) still read a highest zero-input code of 2 at every corner, with mean
  codes of 0.23 to 0.27 and held spans of 1.83 to 1.86 LSB.
- The cause was not the comparator's lag on the ramp, as the first attempt's note said, but the
  integrator's: the OTA answers the reference's charge only after about 140 ns, so at the first
  run-down decision, 125 ns after dn rises, vint has not moved (-0.05 mV in the CI run's zero bench at
  tt, -0.36 mV on the circuit above, and 1.75 to 2.2 mV still to come after dn falls). Every run-down
  that a zero input starts therefore takes two clocks: the codes of the second attempt's tt run were
  0 or 2, with a single 1.
- Fix: a run-up offset capacitor CH (5.7 fF, 1.95 um square) from up_later to sum lends sum about
  1.5 LSB for the run-up and takes it back as the run-down starts, so it leaves no net charge, while
  the run-up's last decision sees vint 1.5 LSB lower than the first run-down decision does. up_later
  comes from two more slow inverters after up_late: a first CH driven by up itself stepped while the
  sensor's make-before-break pair touched dump and sum at once, part of its charge came from dump, and
  the pedestal read 0.60 LSB (zero at tt, nominal, run ped3_zero_tt). With up_later, zero at tt reads
  a pedestal of 0.207 LSB and vint has risen 3.5 to 4.3 mV (0.9 to 1.1 LSB) at the first run-down
  decision (run ped4_zero_tt). zero_long at tt on the nominal circuit (run ped4_zl_tt; it stopped once
  at 305.45 us and finished at 10 ns) read a highest zero-input code of 1, a mean of 0.23 and a held
  span of 0.88 LSB.
- `make zero-long` on the final circuit (the third attempt, runs/zero_long.txt; with the comparator's
  pair on an avdd bulk, section above) picked ff_hot sample 4, ss_cold sample 8 and tt sample 8
  (pedestals 0.285, 0.280 and 0.281 LSB, the largest of the zero bench's 0.121 to 0.285) and read a
  highest zero-input code of 1 at every corner, mean codes of 0.23 to 0.33 and held spans of 0.85 to
  0.92 LSB, against 1.74 to 1.79 in the first attempt (runs/zero_long_attempt1.txt). The zero bench of
  that run read zero_code 0 or 1: a zero input after a zero input now takes its one run-down clock
  where it took none or two.
- In the clean-clone CI run of 7357c22, ota_loop_bias_mismatch gave no value at ss_cold sample 25: its
  operating point failed ('timestep too small' in the transient fallback). The loop benches held pre
  low in every state, so in the idle, run-down and reset states all four pedestal switches were open
  and both plates of CP floated. ota_loop and dump_loop now drive pre as avdd - up, high whenever up
  is low, as after a precharge; `signoff sim signoff/felsic_ion.toml ota_loop --corner ss_cold`
  then gave all 30 samples (30.7 to 64.8 mV, as before) and the clean-clone CI run of 5a40ee5 passed.

## Release 0.4: CPU of the channel decks

- The failure: channel decks over the plan's 6 CPU minutes on their first try at their slowest
  corner (Y3). In the clean-clone CI run of 55032cf (8 runs side by side) the convert bench's 90%
  deck took 518 to 588 CPU s, the model's channel deck 498 to 528 s, gain and drift 365 to 422 s
  (the gain run at ff_hot stopped and took 528 s at 10 ns) and power_up 366 s; a zero run 149 to 206
  s, 30 of them.
- Cause, from that run's tables: a clock costs about 45 accepted time points at rest and 80 in
  run-down, almost all within 15 ns of the two edges, where the tester's 2 ns edge ends on a
  breakpoint (first step 5 to 50 ps, then a doubling of the step each time point back to 20 ns) and
  the comparator's latch and level shifters switch. A 100 us scratch window of the 90% deck at tt
  (OTA and comparator extracted) took 4.0 Newton iterations a time point and spent 86% of its CPU in
  device loads. And the decks simulated clocks that no figure reads: after the last judged valid
  pulse (the 90% deck a third conversion at 90%, 26 us at tt and 42 us at ff_hot; the 10% deck 17
  us; gain and drift 15 to 25 us; model 9 to 41 us; zero 7 to 22 us; power_up 19 us; idd 5 us), and
  64 to 120 clocks at rest between 0.2 us and the bias's ready (16 us at ff_hot, 22 us at tt, 30 us
  at ss_cold), before the 80-clock hold.
- Fixes (benches only). Each channel deck stops 0.5 us after its last judged valid pulse
  (benches/deck_end.spice counts valid's falls in bench logic; the deck ends on `stop when`, its
  .tran end is a cap). The tester's clock runs from 11.95 us, before ready at every corner, after
  one pulse at 0.2 us that gives the cosimulated controller its reset as before (rst closes the
  switch across Cint from 0.2 us; without the pulse it stayed open until the clock started); the
  power-up deck keeps its clock from 0.2 us. KLU as the channel decks' solver. The model bench
  converts in two decks side by side, 10% and 50% after a priming at 10%, and 90% after a priming of
  its own; the 90% fractional code read 207.846 after either predecessor (ff_hot).
- Results (signoff sim on the circuit of 4a9c835, before the comparator's bulk change and the
  zero-input changes of this release, on this machine, 3 runs of ours side by side among other
  users' runs, so CPU figures run lower than CI's; OTA and comparator extracted, the other blocks
  schematic; build/signoff/cpu_new_*). First tries, CPU s, tt / ss_cold / ff_hot: convert 90% deck
  399.5 / 430.8 / 401.5, 10% deck 146.8 / 173.8 / 144.8; model 235.2 and 255.9 / 227.1 and 252.3 /
  203.6 and 221.5; gain 299.5 / 277.1 / 415.5; drift 274.6 and 281.6 / 269.8 and 265.3 / 304.7 and
  285.1 (-40 and 85 C); zero 108 to 141 s over the 30 runs; idd 261.4 (tt); power_up 301.5 (tt). The
  90% deck at ff_hot fell from 65,087 to 51,836 time points (537.6 CPU s for the deck of 4a9c835 on
  this machine the same day). Against the CI run the figures moved by at most 0.021 LSB in the
  convert and zero benches, 0.047 LSB in the model bench's transistor codes (its 90% conversion now
  follows a priming at 10%), 0.009% in gain error and drift and 0.003 uA in idd: code errors of the
  convert bench +0.1301, +0.0245 / +0.4199, +0.3509 / +0.3908, -0.0745 LSB; gain error -0.332 /
  +0.021 / +0.359%; drift -1.00 to +1.10%; model minus transistors +0.03 to +0.17 LSB; zero_code 0
  in all 30 zero runs and pedestals 0.237 to 0.417 LSB; idd 31.395 uA; power-up +0.634 LSB after the
  late avdd and after the dip. One of the 30 zero runs stopped (ss_cold sample 4 at 17.95 us,
  finished at 10 ns) against two in the CI run; the other 24 channel decks (convert, gain, drift,
  model, idd, power_up) finished on their first try, the gain run at ff_hot among them.
- Not met: the 90% deck at ss_cold (430.8 s) and ff_hot (401.5 s), and the gain run at ff_hot (415.5
  s). The 90% deck's two judged conversions alone are 44,620 time points at ss_cold (497 run-down
  clocks at 77 points, code 248 there), 331 s on this machine and about 380 s at CI's 8.5 ms a time
  point, whatever ends the deck; only fewer points a clock would bring it under. In the gain run at
  ff, 27 C the clock gate's latch (sg13g2_lgcp_1) flips at most rising clock edges while cmp_en is
  low (6 of the first 8 in a 14 us scratch deck), so the comparator is clocked through the hold and
  the run-ups, about 75 points a clock against 48 in the convert deck at ff_hot; the same window
  with reltol=1e-4, or with 1 ns clock edges, showed no flip. It is the flip of that latch seen in
  zero tt sample 3 (stops, attempt 6) and is not resolved here; the bench keeps its 2 ns edges.
- Tried and not kept (scratch decks of the 90% deck at tt unless named): reltol=2e-3 took a third
  off the Newton iterations and moved the convert bench's four fractional codes by -0.007 to +0.038
  LSB, but over the 30 zero runs it read zero codes of 2 and 3 (tt sample 5, ss_cold samples 7 and
  10), a pedestal of 0.512 LSB (ss_cold sample 10, row 0.5) and stopped 4 runs
  (build/signoff/cpu_zero_r2); the same decks at reltol=1e-3 read 0 and the CI pedestals within 0.01
  LSB. xtrtol=12 and 14 took 22 and 32% off the iterations (xtrtol=10: 8% fewer time points), but
  each of 10, 12 and 14 moved the first 90% fractional code by +0.049 to +0.055 LSB against xtrtol=7
  (+0.053 and +0.054 for 12 and 14 with this release's benches), at or beyond the 0.05 allowed; the
  10% codes moved by at most 0.018. A clock from a smooth source (B-source, tanh or raised-cosine
  edges, with breakpoints at the edges' starts from a triangle source or without them) stepped over
  edges or stopped (10.06 and 13.9 us) and, where it ran, took 44 points a rest clock against 47
  with 18% more iterations. minbreak=2.5n stopped at 15.7 us with no fewer points. Clock edges of 4
  ns took 44% more time points and 84% more iterations; of 1 ns and 0.5 ns, 6% and 12% more points
  and 3% and 1.5% fewer iterations. Saving the reference's operating-point currents costs nothing
  measurable, and bypass=1 changed no count in a 25 us window.
