Narif datasheet
===============

Narif is a self-tuning 100 kHz anti-alias low-pass for IHP SG13G2. It is a fully differential
second-order Butterworth gm-C biquad that runs from 1.2 V and sits ahead of the ADC of a
bioimpedance channel. At power-on a successive-approximation search trims the bias current of
every transconductor against a replica integrator. The 5-bit code is held from then on, so you can
put the filter to sleep between bursts and wake it with one pin in about 15 us, with no new
calibration.

Block diagram
-------------

::

              +-------------------- biquad ---------------------+
   inp, inn --+-> Gin -+-> node 1 (C1) -> G2 -+-> node 2 (C2) --+--> outp, outn
              |        ^         |            |                 |
              |        +-- Gq <--+            +------> Gfb -----+
              +------------------------------ vbp ---------------+
                                               |
   cal_in, cal_th, vcm --> repsw --> ota --> Crep --> strongarm --> narif_cal
                           replica             |                      |
                                    bias <-- code[4:0], bias_en <------+

Each transconductor is a PMOS-input folded cascode with a degenerated split-tail pair, boosted
cascodes and a differential-difference common-mode loop. Gm is the current into each output per
volt of differential input, and C is the capacitance per side. With Gm = 4.44 uS, C1 = 10 pF and
C2 = 20 pF per side, the corner is 2 Gm / (2 pi sqrt(C1 C2)) = 100 kHz and Q = sqrt(C1/C2) = 0.707.
The bias generator is a constant-gm reference on the same rppd resistor as the degeneration, and
its 5-bit DAC sets the tail current from 0.5 to 1.5 times nominal.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 20 12 68

   * - Pin
     - Direction
     - Use
   * - ``vdd``, ``vss``
     - supply
     - 1.2 V (1.14 to 1.32 V)
   * - ``inp``, ``inn``
     - in
     - signal, common mode 0.4 V, full scale 100 mVpp differential
   * - ``outp``, ``outn``
     - out
     - to the ADC driver, 0.25 pF per side
   * - ``vcm``
     - in
     - 0.4 V common-mode reference, through up to 10 kOhm
   * - ``cal_in``, ``cal_th``
     - in
     - calibration references, 20 mV and 144 mV above vcm
   * - ``clk``
     - in
     - 1 MHz calibration clock
   * - ``rst_n``
     - in
     - power-on reset, active low, asynchronous
   * - ``wake``
     - in
     - filter on once calibration is done
   * - ``code[4:0]``
     - out
     - held trim code
   * - ``cal_done``
     - out
     - search finished, code held

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Corners run
   * - Supply
     - 1.14 to 1.32 V
     - 1.14 V slow_cold, 1.2 V typ, 1.32 V fast_hot
   * - Temperature
     - 0 to 70 C
     - 0 C slow_cold, 27 C typ, 70 C fast_hot
   * - Process
     - tt, ss, ff with resistor and MIM corners
     - ss with wcs passives, ff with bcs passives
   * - Source impedance of each input
     - 1 kOhm
     -
   * - Load of each output
     - 0.25 pF
     -

Only the ratio of cal_th - vcm to cal_in - vcm (about 7.2) sets the corner, so you can derive both
references from one divider.

Calibration sequence
--------------------

You start calibration by releasing ``rst_n`` with ``clk`` running. The search then takes 63 clocks
(63 us at 1 MHz) and needs no other input.

.. list-table::
   :header-rows: 1
   :widths: 15 25 60

   * - Clocks
     - Signals
     - What happens
   * - 0 to 7
     - code = 10000, cal_en = 1
     - the bias and the replica settle
   * - 2 per bit
     - rep_rst = 1
     - Crep is preloaded to -(cal_th - vcm)
   * - 8 per bit
     - chop toggles after 4
     - the replica integrates cal_in - vcm, and the chop cancels its offset
   * - 1 per bit
     - strobe = 1
     - the comparator clears the bit where the ramp passed the preload
   * - after bit 0
     - cal_done = 1, cal_en = 0
     - the code is held, the replica and comparator are off and the clock is gated

Once ``cal_done`` is set, ``bias_en`` follows ``wake`` through a gate. You can stop ``clk`` then,
although the kit's clock-gate cell already keeps the registers still. Asleep, the filter draws
under 1 uA with the code held. The output is within 1% of its final value within 25 us of the
rising edge of ``wake``.

Electrical characteristics
--------------------------

The table lists every row of the specification and of the project at each corner, with its limit.
Every figure comes from one ``signoff run signoff/narif.toml`` on a clean clone of revision
5a46bc5, the run of the project's CI, which ended SIGNOFF PASS. The README carries the same
table.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ
     - slow_cold
     - fast_hot
     - Simulated
     - Label
   * - fc_typ
     - 95 to 105 kHz
     - 102.1
     -
     -
     - transistors
     - schematic
   * - fc
     - 95 to 105 kHz
     - 102.1
     - 100.8
     - 102
     - transistors
     - schematic
   * - fc_mismatch
     - 95 to 105 kHz
     - 100.3 to 103.5 (10 samples)
     -
     -
     - transistors
     - schematic
   * - fc_stretch (stretch)
     - 97 to 103 kHz
     - 102.1
     - 100.8
     - 102
     - transistors
     - schematic
   * - fc_mismatch_stretch (stretch)
     - 97 to 103 kHz
     - 100.3 to 103.5 (10 samples)
     -
     -
     - transistors
     - schematic
   * - dc_gain
     - >= 50 dB
     - 78.42
     - 80.08
     - 74.48
     - extracted ota
     - schematic
   * - thd
     - <= -35 dB
     - -51.91
     - -56.79
     - -49.32
     - transistors
     - schematic
   * - thd_stretch (stretch)
     - <= -40 dB
     - -51.91
     - -56.79
     - -49.32
     - transistors
     - schematic
   * - wake
     - <= 25 us
     - 14.06
     - 14.82
     - 13.35
     - transistors
     - schematic
   * - noise
     - <= 150 uVrms
     - 101.7
     - 103
     - 107.5
     - transistors
     - schematic
   * - idd_active
     - <= 180 uA
     - 19.97
     -
     -
     - transistors
     - schematic
   * - idd_pd
     - <= 1 uA
     -
     -
     - 0.6444
     - transistors
     - schematic
   * - cmfb_pm
     - >= 45 deg
     - 67.69
     - 73.04
     - 61.65
     - transistors
     - schematic
   * - boost_n_pm
     - >= 45 deg
     - 78.64
     - 79.78
     - 77.48
     - transistors
     - schematic
   * - boost_p_pm
     - >= 45 deg
     - 69.43
     - 71.72
     - 67.15
     - transistors
     - schematic
   * - startup
     - <= 20 us
     - 4.876
     - 5.829
     - 4.233
     - transistors
     - schematic
   * - model_fc
     - <= 3 %
     - 1.038
     - 1.003
     - 1.203
     - model against the transistors
     - schematic
   * - logic_bench
     - <= 0
     - 0
     -
     -
     - RTL in Icarus
     - configured
   * - logic_reset
     - <= 0
     - 0
     -
     -
     - RTL in Icarus
     - configured
   * - flow_route
     - <= 0
     - 0
     -
     -
     - routed layout, extracted
     - configured
   * - flow_setup
     - >= 0 ns
     - 19.23
     -
     -
     - routed layout, extracted
     - configured
   * - flow_hold
     - >= 0 ns
     - 0.1181
     -
     -
     - routed layout, extracted
     - configured
   * - wake_from_sleep
     - <= 25 us
     - 14.06
     - 14.8
     - 13.35
     - transistors
     - schematic
   * - gm_per_side
     - 4.22 to 4.66 uS
     - 4.416
     -
     -
     - extracted ota
     - schematic
   * - fc_mismatch_fast_hot
     - 95 to 105 kHz
     -
     -
     - 100 to 103.2 (10 samples)
     - transistors
     - schematic
   * - startup_output
     - <= 25 us
     - 13.67
     - 17.43
     - 10.45
     - transistors
     - schematic
   * - sleep_entry
     - <= 1000 ns
     - 3.493
     - 4.653
     - 2.581
     - transistors
     - schematic

The source column is the label that signoff gives the run. It reads "schematic" because the bias,
the replica switches, the comparator and the logic's buffers are simulated from their schematics
with estimated wire loads. The transconductor is the drawn cell, extracted with its capacitance, in
every bench that holds it. The model row compares the Verilog-A model with the transistors.

The calibration lands at code 14 at typ, 30 at slow_cold and 4 at fast_hot. Ten fixed-seed
mismatch samples at typ give 100.27 to 103.49 kHz, and ten at fast_hot give 100.00 to 103.17 kHz,
so the corner holds within 5% but not always within the stretch goal of 3%. The noise figure is
from ``.noise`` with the code held, because ngspice devices are silent in transient, so the noise
of the clocked calibration is not included. The wake figure is the slower of two runs, one after
calibration and 10 us of sleep, and one that starts asleep from the DC operating point with the
code held. Both have 50 mV differential at the input.

Untrimmed output offset
-----------------------

Narif has no offset trim. With both inputs shorted at 0.4 V and the code from the ``.ac`` search,
the differential output offset over 10 fixed-seed mismatch samples at typ has a mean of -0.15 mV
and a sigma of 3.44 mV, from -5.53 to 6.42 mV. The figures come from ``signoff sim
signoff/narif.toml offset --corner typ --samples 10 -j 1`` at revision 5a46bc5, on the schematic
with the extracted transconductor, and from ``scripts/offset_stats.py`` on that run (``make
offset`` runs both). Because the filter has a DC gain of one, this is also about the
input-referred offset.

Calibration logic
-----------------

The search logic ``narif_cal`` is verified at RTL by two testbenches in Icarus, which the ``logic``
bench runs together. In the CI run above, the self-checking cocotb bench ran 37493 checks with none failed. For every
target code from 0 to 31 it checks that the search ends on that code, that the preload, chop and
strobe fall on their clocks, that the gated clock stops once the code is held, that ``bias_en``
follows ``wake`` after that, and that a reset during the search starts it again. The reset test
drives the clock and the inputs at 0, 1 and x and found none of 40392 output bits unknown after
reset.

The logic is placed and routed by the kit's stock OpenROAD flow (``flow/``, ``make flow``), with
the kit's clock-gate cell kept as a library cell. Each corner of the routed block is timed alone
with its extracted parasitics and a 5% derate. In the same run the flow routed the block with no
violation in 47 s.

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, 1.08 V, 125 C
     - fast, 1.32 V, -40 C
   * - Worst setup slack at 1 MHz
     - 19.23 ns
     - 19.56 ns
   * - Worst hold slack
     - 0.366 ns
     - 0.118 ns

Setup slack is set by the 20 ns bound that the constraints give the release of ``rst_n``, because
every path inside the logic has nearly the whole 1 us period. The block holds 17 registers and the
clock gate, and its die measures 101.4 um by 101.4 um with the flow's power rings. The density and
fill rules of the kit are whole-chip rules and are not run on this block.

Model
-----

A Verilog-A model of the biquad (``model/narif_biquad.va``, compiled by OpenVAF with ``make
model``) holds four transconductors, each i = Gm Vlim tanh(vid/Vlim) into Rout, on the node
capacitances C1 and C2. The ``model`` bench takes every parameter from block simulations at the
same corner: the code from an ``.ac`` search on the transistor biquad, Gm and Vlim from a tanh fit
to a DC sweep of one extracted transconductor at that code, Rout from its output conductance with
the common-mode loop attached, and C1 and C2 from the biquad's capacitors under the corner's models
with the transconductors' terminal capacitances. In the CI run above:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Gm (uS)
     - Vlim (mV)
     - Rout (MOhm)
     - C1, C2 (pF)
     - Transistors (kHz)
     - Model (kHz)
     - Error
   * - typ
     - 13
     - 4.435
     - 174.9
     - 1349
     - 10.22, 19.81
     - 100.52
     - 99.48
     - 1.04%
   * - slow_cold
     - 30
     - 4.879
     - 231.2
     - 1154
     - 11.12, 21.74
     - 100.86
     - 99.85
     - 1.00%
   * - fast_hot
     - 3
     - 3.945
     - 154.3
     - 1217
     - 9.31, 17.89
     - 99.05
     - 97.85
     - 1.20%

C2 here leaves out the ADC driver's 0.25 pF per side, which the model's testbench adds as the
transistor testbench does.

The model reads about 1% below the transistors at every corner, because it leaves out the
transconductors' excess phase, which raises Q and the corner of the transistor filter slightly.

Two records run on the model, because they are too long for CI. Each was made by its make target
and is committed with its generator.

* ``make thd-sweep`` writes ``doc/records/thd_sweep.md``, THD at 10 kHz from 10 to 400 mVpp
  differential. At 100 mVpp the model gives -50.7, -55.6 and -48.3 dB at typ, slow_cold and
  fast_hot, within 1.3 dB of the transistor ``thd`` figures. THD reaches the limit of -35 dB near
  210 mVpp at fast_hot.
* ``make trim-search`` writes ``doc/records/trim_search.md``, the corner against code at each
  corner and the code that the 5-bit search lands on when every Gm is scaled from 0.70 to 1.36.
  The search lands on codes 13, 29 and 3 at scale one. At slow_cold the code reaches 31 when Gm
  is only 2% below the corner's, so you should expect no more than two spare codes on that side.

Area
----

The drawn transconductor measures 192.2 um by 146.2 um, 28094 um2, as its configuration
``signoff/ota.toml`` reports. The whole filter is not drawn. ``make area`` estimates it from the
drawn transconductor, the MIM of the biquad and the replica, and the device area of the other
blocks scaled by the ratio of drawn area to device area of the transconductor (15.3). It is an
estimate, not a layout.

.. list-table::
   :header-rows: 1

   * - Part
     - Count
     - Area each (um2)
     - Area (um2)
   * - ota, drawn
     - 5
     - 28094
     - 140471
   * - bias, estimate
     - 1
     - 17392
     - 17392
   * - repsw, estimate
     - 1
     - 189
     - 189
   * - strongarm, estimate
     - 1
     - 1471
     - 1471
   * - MIM of the biquad and the replica
     - 1
     - 17319
     - 17319
   * - narif_cal, Liberty area of its cells
     - 1
     - 1366
     - 1366
   * - logic buffers, Liberty area
     - 1
     - 80
     - 80
   * - total, estimate
     -
     -
     - 178288

The whole filter is therefore about 0.18 mm2 before its own floorplan. The routed logic block of
the flow (0.010 mm2 with its rings) is larger than its cells.

Plots
-----

.. figure:: plots/response.png

   Frequency response after calibration at the three corners, from ``signoff sim`` of ``cal`` on
   the schematic with the extracted transconductor (the CI run of 5a46bc5).

.. figure:: plots/wake.png

   Differential output through sleep and wake at typ with 50 mV at the input, from ``signoff
   sim`` of ``wake`` (the CI run of 5a46bc5).

.. figure:: plots/thd_amplitude.png

   THD against amplitude on the model (``make thd-sweep``).

.. figure:: plots/fc_code.png

   Corner against trim code on the model (``make trim-search``).

.. figure:: plots/ota_layout.png

   The drawn transconductor (``make plots``).

Known limitations
-----------------

These are known and open. None of them fails a row of the specification in the run above.

* The mismatch of ``cal`` at slow_cold is not part of CI, because it would take CI past its time
  budget. Run once with ``signoff sim signoff/narif.toml cal --corner slow_cold --samples 10`` on
  the extracted transconductor, it gave 98.99 to 101.65 kHz in all ten samples, but six of them
  land at code 31 (``doc/crossings.rst``).
* The trim range keeps only about two spare codes at slow_cold, where the search lands at code 30,
  against the four that the design planned (trim-search record on the model). A process or
  temperature shift beyond the corners, or mismatch at slow_cold, can pin the code at 31.
* The replica's preload is pulled by the closed output chopper, which moves the corner by 0.2% to
  1.6% depending on the corner (design note "Replica preload pulled by the ota's common-mode
  loop").
* The sinks below the folding nodes keep only 12 to 20 mV of saturation margin at code 0 away from
  typ.
* At the crossing of fast transistors with high-value passives (ff, 1.32 V, 70 C, wcs) the search
  lands at code 31, with no spare code (``doc/crossings.rst``).
* One of ten mismatch samples at typ lands at 103.49 kHz, outside the stretch goal of 3%.
* Only the transconductor is drawn. The other blocks are simulated from their schematics with
  estimated wire loads, and the area of the whole filter is an estimate.
* The noise of the calibration itself is not simulated, because ngspice devices are silent in
  transient.
* In the ``startup`` bench, the operating point of the chip before a supply ramp from 0 V converges
  only through ngspice's transient fallback, which signoff notes in every run.
