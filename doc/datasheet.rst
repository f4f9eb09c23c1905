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
                            dump_buffer        level_up x4              vcm ───► comparator(-)
                                    ▲              ▲                    clk_hv ─┘      │ cmp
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
comparator is clocked only in the last run-up clock and in the run-down clocks.

Guaranteed figures
------------------

Guaranteed figures over process, supply and temperature, from the sign-off run of commit 57d86e5
(clean-clone CI run). Corners: tt at 3.3 V, 1.2 V and 27 °C; ss_cold at 3.0 V, 1.08 V and -40 °C
with the passives at their worst case; ff_hot at 3.6 V, 1.32 V and 85 °C with the passives at their
best case. Rows marked open are not yet guaranteed: a run of theirs stopped in ngspice (see the
README), and the figure shown is from the runs that finished.

.. list-table::
   :header-rows: 1
   :widths: 34 12 30 24

   * - figure
     - limit
     - tt / ss_cold / ff_hot
     - source
   * - code error, mean of two conversions minus 64·Iin/Iref, 10% and 90% of full scale
     - ±1.5 LSB
     - +0.13, +0.53 / +0.42, +0.33 / +0.39, -0.07
     - extracted
   * - gain error after the trim tool's code at 27 °C (open)
     - ±1.5%
     - -0.31 / +0.03 / run stopped
     - extracted
   * - gain drift from the 27 °C trim, at -40 °C and 85 °C
     - ±4%
     - -0.98, +1.08 / -0.99, +1.09 / -0.97, +1.08
     - extracted
   * - zero-input code after a zero-input conversion, 10 mismatch samples a corner (open)
     - ≤ 2 LSB
     - 0 in all 29 runs that finished
     - extracted
   * - charge of a zero-input conversion (pedestal), 10 mismatch samples a corner (open)
     - 0.1 to 0.5 LSB
     - 0.26 to 0.37 / 0.27 to 0.41 / 0.30 to 0.40
     - extracted
   * - analog supply current, mean over a conversion at 50%, sensor current excluded
     - ≤ 60 µA
     - 30.8 µA (tt only)
     - extracted
   * - integrator loop phase margin
     - ≥ 60°
     - 90.3 / 92.2 / 87.3
     - extracted
   * - reference loop phase margin
     - ≥ 45°
     - 68.9 / 70.0 / 67.0
     - schematic
   * - bias settled to 1% after a 10 µs supply ramp
     - ≤ 20 µs
     - 4.4 / 11.6 / 0.7
     - schematic
   * - model against transistors, fractional codes at 10%, 50% and 90%
     - ±1 LSB
     - +0.04 to +0.07 / +0.08 to +0.15 / +0.06 to +0.10
     - model and extracted
   * - INL after trim (stretch)
     - ±0.5 LSB
     - 0 / 0 / 0
     - model
   * - input-referred noise, an estimate from .noise (stretch)
     - ≤ 0.3 LSB rms
     - 0.077 / 0.077 / 0.076
     - extracted
   * - comparator decision for 1 mV, with its level_down
     - ≤ 80 ns
     - 10.5 / 11.8 / 10.3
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
   * - first valid code after a late avdd and after an avdd dip (open)
     - ±1.5 LSB
     - run stopped (tt only)
     - extracted
   * - controller: routing violations; setup and hold slack, slow and fast Liberty, 5% derates
     - 0; ≥ 0 ns
     - 0; 148.8 ns; 0.10 ns
     - routed controller

The INL row reads the model, which holds no nonlinearity beyond the block runs' parameters, so it
reads zero. The channel in transistors agrees with the model within 0.15 LSB at 10%, 50% and 90% of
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
     - 1,836 µm²
     - drawn (layout/comparator.tcl)
   * - controller, 234 cells
     - 4,162 µm² of cells, a 17,588 µm² block at 40% utilisation
     - routed by the stock OpenROAD flow (flow bench)
   * - Cint, 3.2 pF
     - 2,130 µm²
     - drawn size in the core netlist
   * - bias, dump buffer, reference, steering, five level_ups, two level_downs, dvdd detector
     - about 61,600 µm²
     - estimate: device areas times 3 (felsic_ion/area.py)
   * - whole macro
     - about 91,000 µm² (0.09 mm²)
     - sum of the above, with the controller's block

The reference dominates, with its 80 to 100 µm long mirror devices that set the trim's matching.

Power
-----

The analog supply draws 30.8 µA at tt, 3.3 V and 27 °C, mean over a conversion at 50% of full scale
with the sensor current excluded (idd bench, extracted OTA and comparator, sign-off run of 57d86e5):
about 100 µW. The logic supply's current is not measured; the routed controller has 234 cells
clocked at 4 MHz, and the comparator is clocked only in the clocks whose decision is read.

Trim procedure
--------------

The reference is trimmed once at 27 °C with the trim tool, ``python3 -m felsic_ion.trim LOW.csv
HIGH.csv``. Set trim code 31, the highest reference, so that the high tester current stays in range
at either end of the ±15% span. Convert 32 times at each of two tester currents, 10% and 90% of full
scale (20 and 180 nA), and record each conversion's fractional code, code and ovr in the record
format of felsic_ion/trim.py, one file for each current. The tool averages each record, takes the
gain at code 31 from the difference, and writes the code whose gain lies nearest 64/50 nA through
the reference's law Iref(code) = Iref(31)(88 + code)/119. It refuses records taken at another code,
records with ovr set, swapped, garbled or short records, and a gain outside the trim range, each with
a message and a non-zero exit. The residual gain error is at most half a trim step, below 0.55% of
50 nA. In verification the tool trims each corner's model at 27 °C, and the channel in transistors
converts with that code (gain and drift benches).

Curves
------

The curves are generated by benches/plot_datasheet.py from the sign-off run of commit 57d86e5, and
the layouts by layout/png.py.

.. image:: img/transfer_inl.png

The model's transfer curve at tt after the trim tool's code (15), 64 inputs from 4% to 99% of full
scale, and its INL against the end-point line (numerical residue only).

.. image:: img/gain_corners.png

Gain error at 27 °C and drift at -40 °C and 85 °C, each with the trim tool's code from that
corner's model (extracted OTA and comparator). The gain run at ff_hot stopped and has no point.

.. image:: img/trim_codes.png

Trim codes nearest 50 nA over 30 mismatch samples a corner, reference alone at 27 °C (schematic):
3 to 27, inside the 0 to 31 range with three codes to spare at either end.

.. image:: img/integrator_ota_layout.png

.. image:: img/comparator_layout.png

The drawn integrator OTA and comparator, with common-centroid input pairs and dummies.
