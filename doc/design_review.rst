Design review of felsic-ion
===========================

Every finding of the reviews of the plan (R1 to R10), of the second reading of the plan (S1 to S3),
of release 0.1 (V1 to V8), of the changed plan (W1 to W6), of release 0.3 (X1 to X8) and of the plan
of releases 0.4 and 0.5 (Y1 to Y4), with its severity, the fix in the design or the reason for none,
and the test or run that shows it. Severity: serious findings break a row or the sign-off; minor
ones do not. Figures are from the runs named in the README's results table and in
doc/design-notes.md.

.. list-table::
   :header-rows: 1
   :widths: 6 8 40 46

   * - finding
     - severity
     - fix in the design
     - shown by
   * - R1
     - serious
     - dn is the only flop that samples cmp; the counter counts dn-high clocks (rtl/controller.sv)
     - convert bench at every corner; the controller's bench around the model (row logic_bench,
       logic/controller_tb.sv) moves cmp 2 ps before and after the rising edge: the count stays
       the clocks dn was high and the residue carries the late clock
   * - R2
     - serious
     - crossings at a common level 2 LSB below the lower held level, interpolated at the sampling
       edges (felsic_ion/conversion.py)
     - tests/test_conversion.py (trip 3 mV below vcm, known answer)
   * - R3
     - serious
     - designed pedestal: CP x vref (3.75 fF cap_cmim, top plate from dump to sum, bottom plate
       from avss to vref in each run-up); the dump buffer follows sum, so the sensor's share is the
       buffer's offset alone; reset switch closed while idle; valid only after a run-down ended by a
       trip
     - zero bench, row zero_pedestal (10 mismatch samples a corner); `make zero-long`
       (runs/zero_long.txt): thirty zero-input conversions at each corner on the zero bench's
       sample with the largest pedestal there (see X3)
   * - R4
     - serious
     - bias drives ready through a level_down; the controller holds reset for 80 clocks after ready
     - startup bench at every corner; power_up bench, rows power_up_late_avdd and power_up_dip (tt)
   * - R5
     - serious
     - the figure is the mean of two successive conversions; Iref is read at the core's own sink
       cascode (its drain current), so no replica sits at another voltage
     - convert bench, rows conversion_typical and conversion_corners (iref_* and sum_v printed)
   * - R6
     - serious
     - strong-inversion long-L mirrors; trim stage of identical parallel units (now 88 fixed over
       104 in the diode, V5)
     - trim_range bench: reference_trim_code (30 mismatch samples a corner, 27 C),
       reference_trim_monotonic and the span rows of V5
   * - R7
     - serious
     - 1e9 H DC path across Cint; the state's current cancelled at sum
     - ota_loop bench, rows ota_phase_margin and ota_loop_operating_point
   * - R8
     - serious
     - the channel decks convert only what they judge; tolerances set once in signoff/felsic_ion.toml
     - README's CPU table (see V1 and W4)
   * - R9
     - serious
     - reference OTA with a pMOS pair, bulk on avdd, and a wide pass device
     - ref_loop bench prints headroom_v at every corner
   * - R10
     - minor
     - kit buffers in front of the core's logic inputs; OTA linear to 0.25 V; comparator in the noise
       estimate; sensor on its own supply in idd; make-before-break overlap counted
     - benches/channel.spice, idd bench, dump_loop (row dump_phase_margin), noise bench (stretch row
       input_noise, an estimate from .noise)
   * - S1
     - serious
     - the pedestal is the net of all charge into sum in a zero-input conversion, 0.1 to 0.5 LSB
     - zero bench, row zero_pedestal
   * - S2
     - serious
     - the trim tool measures at code 31 and refuses any reading with ovr set
     - felsic_ion/trim.py and tests/test_trim.py (code 31 only, ovr refused, swapped and garbled
       records refused, Iref 12% low within 0.5%); the gain and drift benches take their code from
       it on the corner's model
   * - S3
     - minor
     - valid is a one-clock pulse per completed conversion; the first run-down after reset primes
     - convert and zero benches read codes at valid pulses; the controller's bench checks one valid
       a conversion, none before a trip-ended run-down and none after a time-out (logic_bench)
   * - V1
     - serious
     - comparator clock gated by cmp_en through the kit's sg13g2_lgcp_1 at transistor level in the
       core; cmp_en from a rising-edge flop decoded two clocks ahead from state and dn
     - convert bench codes at every corner; CPU in the README; the controller's bench checks a
       gated pulse in the last three run-up clocks (X3) and every run-down clock and none elsewhere
       (logic_bench)
   * - V2
     - serious
     - one dvdd-present detector (xschem/dvdd_detect.sch) with one pull-down in each level_up
     - shifters bench, rows shifters_dvdd_absent (every corner, ss_cold included),
       shifters_clock_after_dvdd and shifters_release_after_dvdd; planted fault
       tests/faults/level_up_pulldown_side.patch
   * - V3
     - serious
     - cmp, ready, clk, rst_n and run each load a kit gate at transistor level (the controller's
       input stage, spice/controller_cosim.spice) and a wire load in the core; each of those gates
       drives what the synthesised netlist hangs on it (190 fF on the clock root, 15 fF on the others)
     - every channel bench
   * - V4
     - serious
     - gating, the shared detector, loads on every controller input and output, and a bench clock
       with a real source impedance
     - runs/zero_stops_attempt1.txt to attempt7.txt traced the stops to a NaN in Newton's
       iterates in the kit's clock gate, from which every shorter retry starts; no change to the
       circuit or the tolerances ended them, so they are handled by the ladder of largest steps (X1)
   * - V5
     - serious
     - trim span of +-15% of I0; rows of the project's own replace the step against the current it
       starts from
     - trim_range bench: reference_trim_step_i0, reference_trim_step_50na, reference_trim_code0,
       reference_trim_code31, reference_trim_code and reference_trim_monotonic
   * - V6
     - serious
     - each ota_loop state drives up, dn, rst and pre to its levels; the bias block biases the OTA;
       the idle current from a transient
     - ota_loop bench, rows ota_phase_margin, ota_loop_operating_point and ota_loop_bias
   * - V7
     - minor
     - this table in doc/design_review.rst; docs/ became doc/; `make test` installs requirements.txt
     - .ci/run on a clean clone with an empty HOME
   * - V8
     - minor
     - the comparator's input pair has its bulk on avdd, so that it stays saturated when vint lies
       far below vcm and neither the latch nor the preamplifier's short drags its tail (the kick
       that reached vcm through the pair and through vint and the OTA, doc/design-notes.md)
     - convert bench prints vcm_kickback_mv, the largest step of vcm at a decision edge in the 90%
       run-downs, judged by the row cmp_kickback (at most 1 mV): 0.71 / 0.49 / 1.58 mV at tt /
       ss_cold / ff_hot in the CI run of 55032cf (0.63 / 0.28 / 0.89 mV in release 0.3), 0.56 /
       0.50 / 0.62 mV with the bulk on avdd in the CI run of 5a40ee5 (OTA and comparator extracted)
   * - W1
     - serious
     - cmp_en decoded two clocks ahead (see V1)
     - convert bench codes; the controller's bench's gate-timing case (logic_bench)
   * - W2
     - serious
     - the detector's tap drives only its forcing device; a buffer on avdd drives the pull-downs
     - shifters bench at ss_cold, 3.0 V, dvdd absent for 50 us: 2.6 mV (schematic, method=trap)
   * - W3
     - serious
     - each step judged against I0 (1.0%) and against 50 nA (1.1%)
     - trim_range rows reference_trim_step_i0 and reference_trim_step_50na at every corner
   * - W4
     - serious
     - decks end at their last judged conversion; fewer devices a time point (shared detector,
       gating; no replica reference or kit buffers on the bench); trapezoidal integration, a third
       fewer Newton iterations (runs/tolerance_trap.txt)
     - README's CPU table from the CI run it names (see Y3)
   * - W5
     - minor
     - as V8
     - vcm_kickback_mv of the convert bench
   * - W6
     - minor
     - mismatch of I0 held to 3.0% and the sink's systematic error to 0.3%
     - trim_range rows reference_mismatch (30 samples a corner, 27 C) and reference_sink_systematic
   * - X1
     - serious
     - every whole-channel deck runs up a ladder of largest steps (felsic_ion/ladder.py,
       benches/channel_bench.py): a run that ngspice stops with 'Timestep too small' runs again
       from t = 0 at 10 ns, then 5 ns; only the stop decides, and each run prints DECK_reruns
     - CI run of 5a40ee5: every one of the 53 channel decks finished, 48 of them on the first try and 5 at 10 ns after one stop (zero ss_cold sample 4 and tt sample 7, the convert bench's 10% deck at tt, idd, the gain run at ff_hot), none at every step; `make seeds`
       (runs/seeds_zero.txt): all 60 runs finished, 3 of them at 10 ns after one stop
   * - X2
     - serious
     - the trim tool reads 32 integer codes with valid and ovr at each tester current and takes the
       gain from their means; the model writes such records from its pins
     - tests/test_trim.py (a 12% low Iref trimmed within half a step from integer codes; swapped,
       short, garbled and ovr records refused; a fractional column ignored); inl bench, row
       trim_model_gain; gain and drift benches take their code from the tool on the model's records
   * - X3
     - serious
     - the comparator shorts its preamplifier outputs from each decision to the next rising clock
       edge (xschem/comparator.sch, M35 to M40); cmp_en from runup_count 59, so the run-up decision
       follows two others as a run-down decision does
     - row cmp_memory of signoff/comparator.toml: 0.000 / 0.020 / 0.000 mV at tt / ss_cold /
       ff_hot (extracted); the release 0.3 comparator read the same on that bench, which found no
       decision memory. The controller's bench requires the two pulses before the run-up decision.
       `make zero-long` (runs/zero_long.txt, third attempt) reads a highest zero-input code of 1 at
       every corner on the zero bench's largest-pedestal samples, after the dump buffer moved onto
       sum, the pedestal became CP x vref and a run-up offset capacitor (CH) made the first run-down
       decision see vint move; the first two attempts read 2 (runs/zero_long_attempt1.txt,
       runs/zero_long_attempt2.txt; doc/design-notes.md)
   * - X4
     - minor
     - the datasheet states when the first valid comes after a hold and what over-range gives; cmp's
       input delay is 0.82 of the period in flow/constraint.sdc
     - the controller's bench (logic_bench): with a zero input after a hold the first valid came
       after 1 conversion at +7.5 mV of comparator offset and after 5 at -7.5 mV; four conversions
       at 260 nA gave one valid pulse, with ovr; the flow closes with cmp at 0.82 of the period
   * - X5
     - minor
     - the bias's multiplier and its Vgs device in weak inversion and vcm centred between the
       slow-cold and fast-hot corners; the comparator's benches take vcm and their bias current
       from the bias block
     - `make crossings` (doc/crossings.md): 66.1 mV at the slow-cold crossing with the passives at
       bcs, 66.3 mV at the fast-hot one with wcs; row ota_loop_bias_mismatch (30 samples at
       ss_cold); cmp_decision and cmp_memory biased by the bias block
   * - X6
     - minor
     - two long pMOS in series with their gates on vcm form a weak DC start path, which the
       start-up's clear device overrides once the multiplier runs
     - rows bias_startup_1ms, bias_startup_100ms and bias_start_dc (released from its zero-current
       state with avdd steady and gmin at 1e-15) at every corner; `make startup-dc`
       (runs/startup_dc.txt): the release 0.3 bias did not start at ss_cold; planted fault
       tests/faults/bias_keeper_off.patch
   * - X7
     - serious
     - `make test` builds the model first; the model's tests match their messages
     - .ci/run on a clean clone with an empty HOME
   * - X8
     - minor
     - comments, open items, records and documents rewritten to what the runs did; records written
       whole by their make targets; the unused plot of an older circuit removed
     - runs/zero_long.txt and runs/seeds_zero.txt (written by `make zero-long` and `make seeds`);
       this table and the README from the CI run they name
   * - Y1
     - serious
     - release 0.5: after a time-out the reference stays on sum until cmp trips
     - not built yet (release 0.5)
   * - Y2
     - serious
     - release 0.5: the scan rows judge the fractional code against 64·Iin/Iref and each code against
       its own fractional code
     - not built yet (release 0.5)
   * - Y3
     - serious
     - the convert bench runs a 10% deck and a 90% deck, each with its own priming; the CPU table
       counts reruns
     - .ci/run of 5a40ee5 in 36 minutes on 8 cores with its reruns (README's CPU table); the channel
       decks end at their last judged valid pulse, the clock starts before ready, KLU solves and the
       model bench runs two decks; not met: the 6 CPU minutes a channel deck on its first try, as
       the convert bench's 90% deck took 425 to 459 s in that run (signoff/pending,
       cpu_first_try_deck)
   * - Y4
     - minor
     - release 0.5: the pedestal shares in every run-up of either input
     - not built yet (release 0.5)
