felsic-ion datasheet
====================

felsic-ion is a hard macro for IHP SG13G2 that converts the drain current of an ISFET pH sensor,
0 to 200 nA, into an 8-bit code by current-input dual-slope integration. The sensor charges a
3.2 pF integrator for 64 clocks, then a trimmed 50 nA reference discharges it while the controller
counts clocks, so the code is 64·Iin/Iref, clipped at 255. The integrating capacitor and the clock
cancel, and because each run-up starts where the last run-down stopped, the comparator's offset
cancels and the residue carries into the next code. The analog blocks run on sg13_hv devices from
3.0 to 3.6 V, the controller on sg13g2_stdcell from 1.08 to 1.32 V.

Every figure below names its source. "CI run" is the clean-clone run of .ci/run on the commit
named in the README's results section. "Extracted" means the channel with the drawn integrator OTA
and comparator simulated from their Magic extraction and every other block from its schematic;
"schematic" means schematics alone; "model" means the real-number model of model/felsic_ion_model.sv.

Block diagram
-------------

::

    vref 0.5 V ──► reference ── isink 50 nA ──────────┐
    trim[4:0] ───► (5T OTA, 500k rppd, 20:1, trim)    │
                                                      ▼
    iin ──────────────────────────────────► steering ──► sum ──┬──||── Cint 3.2 pF ──┬── vint
    (ISFET drain)                           │  ▲ ▲ ▲ ▲         └─(-) integrator_ota (+)── vcm
                                  dump ◄────┘  │ │ │ │               out ──────────┘
                                    ▲          │ │ │ │ up dn rst pre    vint ──► comparator(+)
                            dump_buffer ◄ sum  level_up x4              vcm ───► comparator(-)
                                                   ▲                    clk_hv ─┘      │ cmp
    bias: beta multiplier ── vcm 1.5 V ────────────┼──── level_up ◄── lgcp ◄── clk   level_down x2
          + start-up, ready ───────────────────────┼───────────────────────▲ cmp_en ──┤
    dvdd_detect ── one pull-down in each level_up  └──── controller ◄──────────────────┘
                                                         clk rst_n run ─► code[7:0] valid ovr

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 8 58

   * - pin
     - type
     - function
   * - avdd, avss
     - supply
     - analog supply, 3.0 to 3.6 V
   * - dvdd, dvss
     - supply
     - logic supply, 1.08 to 1.32 V
   * - clk
     - input
     - conversion clock, 4 MHz, dvdd logic
   * - rst_n
     - input
     - asynchronous reset, active low, dvdd logic
   * - run
     - input
     - converts while high; low holds the channel with the integrator reset
   * - iin
     - analog
     - sensor current input, 0 to 200 nA, held near 1.5 V
   * - vref
     - analog
     - reference voltage, 0.5 V
   * - trim[4:0]
     - input
     - reference trim code, dvdd logic; Iref = I0 (88 + code) / 103.5
   * - code[7:0]
     - output
     - last code, held until the next valid pulse
   * - valid
     - output
     - high for one clock when a conversion completes
   * - ovr
     - output
     - over range: the count passed 255 (code 255), or the run-down timed out at 320 clocks

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - analog supply avdd
     - 3.0 to 3.6 V
   * - logic supply dvdd
     - 1.08 to 1.32 V
   * - temperature
     - -40 to 85 °C
   * - clock
     - 4 MHz, 2 ns edges at the pin
   * - reference voltage
     - 0.5 V, driven through 1 kΩ or less
   * - sensor current
     - 0 to 200 nA into iin, sensor and lead capacitance up to 0.5 pF

Conversion
----------

After reset, after run rises and after the bias reports ready, the controller holds the integrator
in reset for 80 clocks. A conversion then takes a precharge clock and a gap clock, 64 run-up
clocks, and one run-down clock for each LSB, 320 at most. A full-scale conversion takes 64 + 256 + 2
clocks, 80.5 µs. The first conversion after a hold primes the integrator and gives no valid pulse.
Each later conversion ends with one valid pulse, with code[7:0] and ovr held until the next. The
comparator is clocked only in the last three run-up clocks and in the run-down clocks, and its
preamplifier's outputs are shorted from each decision to the next clock's rising edge, so that every
decision starts from the same state. A run-up offset capacitor lends sum about 1.5 LSB of charge for
the run-up and takes it back as the run-down starts: the run-up's last decision sees vint 1.5 LSB
lower than the first run-down decision does, which comes before the integrator has answered the
reference, so a zero input reads 0 or 1 (`make zero-long`, runs/zero_long.txt).

The first valid pulse after a hold comes at the end of the conversion that follows the first
run-down ended by a comparator trip. With a zero input, vint starts at the reset level, and with a
negative comparator offset that lies above the trip point, so only the pedestal walks it down, with
no run-down. Below about 1.6 nA and with the comparator's offset at 3σ (7.5 mV), 4 to 7
conversions can pass before the priming one. The controller's bench (logic/controller_tb.sv, model
with a pedestal of 0.38 LSB) gave the first valid after 1 conversion at +7.5 mV of offset and after
5 at -7.5 mV. The model holds no run-up offset, which in the circuit starts such a run-down up to
1.5 LSB sooner, so these counts are the model's and bound the circuit's from above.

Above about 250 nA the run-down times out at 320 clocks and leaves vint below the trip point. The
first such conversion gives one valid pulse with code 255 and ovr set, and no valid pulse follows
until a run-down ends on a trip again; the conversion after that trip is valid. In the controller's
bench four conversions at 260 nA gave one valid pulse, with ovr, and at 100 nA valid returned at the
second conversion.

Guaranteed figures
------------------

Guaranteed figures over process, supply and temperature, from the sign-off run of commit 5a40ee5
(clean-clone CI run). Corners: tt at 3.3 V, 1.2 V and 27 °C; ss_cold at 3.0 V, 1.08 V and -40 °C
with the passives at their worst case; ff_hot at 3.6 V, 1.32 V and 85 °C with the passives at their
best case. Every channel run of that sign-off finished, five of them on a rerun with a 10 ns
largest step (README).

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 24

   * - figure
     - limit
     - tt / ss_cold / ff_hot
     - source
   * - code error, mean of two conversions minus 64·Iin/Iref, 10% and 90% of full scale
     - ±1.5 LSB
     - +0.14, +0.04 / +0.42, +0.37 / +0.39, +0.42
     - extracted
   * - gain error after the trim tool's code at 27 °C
     - ±1.5%
     - -0.26 / +0.07 / +0.41
     - extracted
   * - gain drift from the 27 °C trim, at -40 °C and 85 °C
     - ±4%
     - -0.91, +1.12 / -0.94, +1.14 / -0.94, +1.11
     - extracted
   * - zero-input code after a zero-input conversion, 10 mismatch samples a corner
     - ≤ 2 LSB
     - 0 or 1 in the 30 runs
     - extracted
   * - charge of a zero-input conversion (pedestal), 10 mismatch samples a corner
     - 0.1 to 0.5 LSB
     - 0.12 to 0.28 over the 30 runs
     - extracted
   * - analog supply current, mean over a conversion at 50%, sensor current excluded
     - ≤ 60 µA
     - 31.4 µA (tt only)
     - extracted
   * - integrator loop phase margin
     - ≥ 60°
     - 85.5 / 87.2 / 81.6
     - extracted
   * - reference loop phase margin
     - ≥ 45°
     - 68.8 / 70.0 / 66.9
     - schematic
   * - bias settled to 1% after a 10 µs supply ramp
     - ≤ 20 µs
     - 5.6 / 5.8 / 5.0
     - schematic
   * - bias settled within 20 µs of the end of a 1 ms and of a 100 ms supply ramp
     - ≤ 20 µs
     - 0 / 0 / 0 (settled before the ramp's end)
     - schematic
   * - bias started from zero current with the supply steady, gmin 1e-15
     - ≤ 20 µs
     - 1.05 / 1.18 / 0.96
     - schematic
   * - vcm from 1.5 V at the integrator's operating points; 30 mismatch samples at ss_cold
     - ≤ 100 mV
     - 10.8 / 44.0 / 38.0; 30.7 to 64.8
     - extracted
   * - model against transistors, fractional codes at 10%, 50% and 90%
     - ±1 LSB
     - -0.15 to -0.11 / +0.18 to +0.23 / -0.03 to +0.00
     - model and extracted
   * - INL after trim (stretch)
     - ±0.5 LSB
     - 0 / 0 / 0
     - model
   * - input-referred noise, an estimate from .noise (stretch)
     - ≤ 0.3 LSB rms
     - 0.074 / 0.073 / 0.075
     - extracted
   * - comparator decision for 1 mV, with its level_down, biased by the bias block
     - ≤ 80 ns
     - 11.4 / 12.7 / 10.7
     - extracted
   * - comparator trip point after 20 decisions high minus after 20 decisions low
     - ≤ 0.2 mV
     - 0.000 / 0.020 / 0.020
     - extracted
   * - kickback on vcm at a decision edge in the 90% run-downs
     - ≤ 1 mV
     - 0.56 / 0.50 / 0.62
     - extracted
   * - OTA open-loop DC gain
     - ≥ 80 dB
     - 112.6 / 114.2 / 110.6
     - extracted
   * - reference trim span, code 0 and code 31 against I0
     - -15.5 to -14.5%, 14.5 to 15.5%
     - -14.97 to -14.95%, +14.94 to +14.96%
     - schematic
   * - largest trim step against 50 nA
     - ≤ 1.1%
     - 0.97 / 0.89 / 1.07
     - schematic
   * - first valid code after a late avdd and after an avdd dip
     - ±1.5 LSB
     - +0.64, +0.63 (tt only)
     - extracted
   * - controller: routing violations; setup and hold slack, slow and fast Liberty, 5% derates
     - 0; ≥ 0 ns
     - 0; 43.8 ns; 0.10 ns
     - routed controller

The INL row reads the model, which holds no nonlinearity beyond the block runs' parameters, so it
reads zero. The channel in transistors agrees with the model within 0.23 LSB at 10%, 50% and 90% of
full scale at every corner, which bounds its nonlinearity at those three points only.

Area
----

.. list-table::
   :header-rows: 1

   * - part
     - area
     - source
   * - integrator OTA
     - 8,381 µm²
     - drawn (layout/integrator_ota.tcl)
   * - comparator
     - 2,121 µm²
     - drawn (layout/comparator.tcl)
   * - controller, 235 cells
     - 4,162 µm² of cells, a 17,588 µm² block at 40% utilisation
     - routed by the stock OpenROAD flow (flow bench)
   * - Cint, 3.2 pF
     - 2,130 µm²
     - drawn size in the core netlist
   * - bias, dump buffer, reference, steering, five level_ups, two level_downs, dvdd detector
     - about 72,500 µm²
     - estimate: device areas times 3 (felsic_ion/area.py)
   * - whole macro
     - about 102,500 µm² (0.10 mm²)
     - sum of the above, with the controller's block

The reference dominates, with its 80 to 100 µm long mirror devices that set the trim's matching.

Power
-----

The analog supply draws 31.4 µA at tt, 3.3 V and 27 °C, mean over a conversion at 50% of full scale
with the sensor current excluded (idd bench, extracted OTA and comparator, sign-off run of 5a40ee5):
about 100 µW. The logic supply's current is not measured; the routed controller has 234 cells
clocked at 4 MHz, and the comparator is clocked only in the clocks whose decision is read.

Trim procedure
--------------

The reference is trimmed once at 27 °C with the trim tool, ``python3 -m felsic_ion.trim LOW.csv
HIGH.csv``, from what the pins give. Set trim code 31, the highest reference, so that the high
tester current stays in range at either end of the ±15% span. At each of two tester currents, 10%
and 90% of full scale (20 and 180 nA), let one conversion pass and then record the pins at each of
the next 32 valid pulses: code[7:0], valid and ovr, one file for each current in the record format
of felsic_ion/trim.py. Convert continuously, because the residue carries from one conversion to the
next, so the mean of 32 codes is 64·Iin/Iref plus the pedestal within 1/32 LSB. The tool takes the
gain at code 31 from the two mean codes, within about 0.04%, and writes the code whose gain lies
nearest 64/50 nA through the reference's law Iref(code) = Iref(31)(88 + code)/119. It refuses, each
with a message and a non-zero exit, a row without valid or with ovr set, a code outside 0 to 255,
codes more than 2 apart at one current, short, swapped or garbled records, records taken at another
code, and a gain outside the trim range. A fractional column, if present, is ignored. The residual
gain error is at most half a trim step plus 0.04%. In verification the tool trims each corner's
model at 27 °C from the model's integer-code records, and the channel in transistors converts with
that code (gain and drift benches).

Curves
------

The curves are generated by benches/plot_datasheet.py from the sign-off run of commit 5a40ee5, and
the layouts by layout/png.py.

.. image:: img/transfer_inl.png

The model's transfer curve at tt after the trim tool's code (15), 64 inputs from 4% to 99% of full
scale, and its INL against the end-point line (numerical residue only).

.. image:: img/gain_corners.png

Gain error at 27 °C and drift at -40 °C and 85 °C, each with the trim tool's code from that
corner's model (extracted OTA and comparator).

.. image:: img/trim_codes.png

Trim codes nearest 50 nA over 30 mismatch samples a corner, reference alone at 27 °C (schematic):
3 to 27, inside the 0 to 31 range with three codes to spare at either end.

.. image:: img/integrator_ota_layout.png

.. image:: img/comparator_layout.png

The drawn integrator OTA and comparator, with common-centroid input pairs and dummies.
