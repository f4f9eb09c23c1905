# Design review: where each finding is handled

The plan was reviewed before any circuit existed (findings R1 to R10). The table names, for each
finding, the test, run or bench that shows it handled, or the open item in signoff/pending that says
it is not yet.

| finding | failing case | fix in the design | shown by |
|---|---|---|---|
| R1 | a late comparator decision splits the counter and the state register | dn is the only flop that samples cmp; the counter counts dn-high clocks and the state machine follows dn (rtl/controller.sv) | convert bench at every corner; the controller bench with cmp inside the setup window is open (felsic_ion:spec:logic_bench) |
| R2 | a fractional code that assumes a crossing of vcm | crossings at a common level 2 LSB below the lower held level, interpolated at the sampling edges (felsic_ion/conversion.py) | tests/test_conversion.py, with the trip 3 mV below vcm and a known answer |
| R3 | vint creeps above the trip point at zero input | a designed pedestal: a cap_cmim of 1.95 fF precharged to avdd between conversions and shared onto sum in run-up (xschem/steering.sch); reset switch closed while idle; valid only after a run-down ended by a trip | zero bench, row zero_pedestal (0.1 to 0.5 LSB in 10 mismatch samples at tt, with 0.5 pF on the sensor node; open while sample 3's run stops, felsic_ion:spec:zero_pedestal); bench zero_long (priming, fifty zero-input conversions, one at 10%), run outside CI by `make zero-long`; it stops at 37.08 us at tt and has no record yet (zero_long_run in signoff/pending) |
| R4 | no analog-ready signal at power-up | bias drives ready through a level_down; the controller holds the reset switch closed and valid low until ready has been high for 80 clocks | startup bench (bias start-up and ready through an avdd dip, every corner); power_up bench, rows power_up_late_avdd and power_up_dip (the whole channel with avdd 50 us after dvdd, then an avdd dip; first valid code within 1.5 LSB, tt), open while that run stops (felsic_ion:spec:power_up_late_avdd, power_up_dip) |
| R5 | one conversion cannot meet ±1.5 LSB with quantisation, offset charge and replica error | the figure is the mean of two successive conversions; the replica's sink is held at sum by the bench | convert bench, which prints replica_minus_sum_mv |
| R6 | trim range and step not budgeted against rppd's spread and mismatch | strong-inversion, long-L mirror and sink; trim stage of parallel identical units, 95 always on and 112 in the diode, so that the step is at most 1.05% and the code nearest 50 nA lies 6 and 26 at ff and ss | trim_range bench: rows reference_trim_code (code within 1 to 30 in 30 mismatch samples at each corner, 27 C), reference_trim_step (at most 1.1%) and reference_trim_monotonic |
| R7 | loop and noise benches without a valid operating point | a 1e9 H DC path across Cint; vint within 50 mV of vcm is a row | ota_loop bench, row ota_loop_operating_point; pm_shift_deg shows the margin does not move with the DC path doubled |
| R8 | no simulation-time budget | each channel run is one priming conversion plus the judged ones; tolerances set once (gear, reltol 1e-3, xtrtol 7) | README's table of CPU time per bench from the CI run |
| R9 | the reference OTA may lack headroom at 0.5 V | pMOS input pair with its bulk on avdd, wide pass device | ref_loop bench prints headroom_v at every corner |
| R10 | smaller findings | sg13g2_buf_1 in front of the core; OTA linear to 0.25 V; the comparator in the noise estimate; the sensor on its own supply in idd; make-before-break overlap counted | benches/channel.spice, idd bench; dump_loop bench, row dump_phase_margin (at least 60 degrees with the steering cell and 0.5 pF on dump); noise bench, stretch row input_noise (an estimate from .noise) |

## Second review of the plan

A second reading of the plan and the specification, with no simulation, gave three cases. Each is
entered here with what the design now does about it.

| case | failing case | handling | shown by |
|---|---|---|---|
| S1 | the steering budget allowed a net charge of either sign, so at zero input vint could creep up unseen for thousands of conversions and later valid codes read far too low | the pedestal is defined as the net of all charge into sum in a zero-input conversion, switch overlap and a 0.5 pF sensor node included (the largest the macro is specified for), and must lie within 0.1 to 0.5 LSB | zero bench, row zero_pedestal (10 mismatch samples at tt, from the change of vint's held level); the bench prints the same figure in its samples at ss_cold and ff_hot. Open while one sample's run stops (felsic_ion:spec:zero_pedestal) |
| S2 | with rppd +10% and mismatch -3.5%, a mid-code trim puts the 90% tester reading over 255, the clipped code biases the inferred Iref and the tool writes code 27 instead of 30 (+2.6% gain error) | the trim tool must measure at code 31, where Iref is highest, and refuse any reading with ovr set; its tests must include Iref 12% low at mid code | open: the trim tool is not built yet (trim_tool in signoff/pending carries the rule) |
| S3 | valid did not say which code is the first good one or when a new code arrives, so a steady input repeats equal codes that a tester cannot tell apart | valid is a one-clock pulse at the end of every completed conversion, with code and ovr held until the next pulse; the first run-down after reset that ends on a trip only primes and gives no pulse; a run-down stopped at 320 clocks reports 255 with ovr and the next conversion primes again (rtl/controller.sv) | the convert and zero benches read codes at valid pulses; the controller's self-checking bench is open (felsic_ion:spec:logic_bench) |
