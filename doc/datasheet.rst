Narif datasheet
===============

Narif is a self-tuning anti-alias low-pass for IHP SG13G2, with a 100 kHz corner and a selectable
25 kHz one. It is a fully differential second-order Butterworth gm-C biquad that runs from 1.2 V
and sits ahead of the ADC of a bioimpedance channel. At power-on a successive-approximation search
trims the bias current of every transconductor against a replica integrator. The 5-bit code is
held from then on, so you can put the filter to sleep between bursts and wake it with one pin in
about 15 us, with no new calibration. The same code serves both corners.

Block diagram
-------------

::

              +----------------------- biquad ------------------------+
   inp, inn --+-> Gin -+-> node 1 (C1) --> G2 -+-> node 2 (C2) -------+--> outp, outn
              |        ^    |    |             |      |               |
              |        +----+ Gq |             +------)----> Gfb -----+
              |            bank x1               bank x2
              |              ^                     ^
   fsel ------)--------------+---------------------+
              +------------------------------ vbp ---------------------+
                                               |
   cal_in, cal_th, vcm --> repsw --> ota --> Crep --> strongarm --> narif_cal
                           replica             |                      |
                                    bias <-- code[4:0], bias_en <------+

Each transconductor is a PMOS-input folded cascode with a degenerated split-tail pair, boosted
cascodes and a differential-difference common-mode loop. Gm is the current into each output per
volt of differential input, and C is the capacitance per side. With Gm = 4.44 uS, C1 = 9.85 pF and
C2 = 20.3 pF per side, the corner is 2 Gm / (2 pi sqrt(C1 C2)) = 100 kHz. The capacitor ratio alone
would give Q = sqrt(C1/C2) = 0.697, and the transconductors' excess phase lifts it to 0.707. With
``fsel`` high, a switched bank of about three times each node's capacitance drops the corner to
25 kHz with the same code.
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
     - 0.4 V common-mode reference, through 10 kOhm, with which the calibration's aim was set. A
       stiffer vcm lowers the calibrated corner by the preload's pull that the design note
       "Calibration aim" gives.
   * - ``cal_in``, ``cal_th``
     - in
     - calibration references, 20 mV and 143.9 mV above vcm, each through at most 1 kOhm, the
       source impedance of the benches
   * - ``clk``
     - in
     - 1 MHz calibration clock, which scales the calibrated corner (Calibration sequence)
   * - ``rst_n``
     - in
     - power-on reset, active low, asynchronous
   * - ``wake``
     - in
     - filter on once calibration is done
   * - ``fsel``
     - in
     - corner select, low for 100 kHz and high for 25 kHz, static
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

The ratio of cal_th - vcm to cal_in - vcm (about 7.2) and the clock's frequency set the calibrated
corner. You can derive both references from one divider if it drives cal_in and cal_th through at
most 1 kOhm each.

Calibration sequence
--------------------

You start calibration by releasing ``rst_n`` with ``clk`` running. The search then takes 63 clocks
(63 us at 1 MHz) and needs no other input. Each bit's ramp lasts 8 clock periods, so the calibrated
corner follows the clock's frequency one for one and the clock's error adds to the corner's. The
figures of this datasheet hold for an exact 1 MHz.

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

Selecting the 25 kHz corner
---------------------------

The pin ``fsel`` selects the corner: low for 100 kHz, high for 25 kHz. It switches a bank of
floating MIMs, worth three times the node's capacitance, onto each integrating node through NMOS
switches. Gm, the code and the common-mode capacitors stay as they are, and the replica has no
bank, so one calibration serves both corners and you can change ``fsel`` at any time, awake,
asleep or during calibration. The bank's MIM is sized on the simulated ratio of the two corners at
typ, so fc25 sits at fc/4 there, and within 0.6% of it at every corner.

While ``fsel`` is low, a small switch holds each bank plate at vcm, so no plate floats. Asleep,
the bank switches close and the hold switches open whatever ``fsel`` is, because the sleeping
transconductors pull both nodes to vss. The filter then draws 2.07 nA from the vcm reference at
fast_hot.

A change of ``fsel`` while awake settles like a step of the new corner. With 100 mVpp at 10 kHz
at the input at typ, the output is within 1% of its new steady sine 36.97 us after ``fsel`` rises
and 8.61 us after it falls (``doc/records/mode_change.md``, a block deck run once outside CI).
After wake with ``fsel`` high, the output needs about 46 us to reach 1%, against 42 us for an
ideal Butterworth at 25 kHz, so the project holds wake at 25 kHz to 100 us, the wake limit scaled by
the corner ratio.

Electrical characteristics
--------------------------

The table lists every row of the specification and of the project at each corner, with its limit.
Every figure comes from one run of ``.ci/run`` on a clean clone of revision 4dd25f1, whose
``signoff run signoff/narif.toml`` ended SIGNOFF PASS, with the transconductor, the capacitor array,
the banks, the bias generator and the comparator extracted from their drawn layouts, each
transistor's fingers merged into one instance. The rows fc_hot_wcs and cal_code_hot_wcs
run on ss, 1.14 V and wcs passives at 70 C, and sink_margin at fast_hot with code 2; their figures
stand in the column of the corner they start from. The README carries the same table.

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
     - 100.3
     -
     -
     - transistors, drawn cells extracted
     - schematic
   * - fc
     - 95 to 105 kHz
     - 100.3
     - 99.11
     - 99.62
     - transistors, drawn cells extracted
     - schematic
   * - fc_mismatch
     - 95 to 105 kHz
     - 99.18 to 101.6 (10 samples)
     -
     -
     - transistors, drawn cells extracted
     - schematic
   * - fc_stretch (stretch)
     - 97 to 103 kHz
     - 100.3
     - 99.11
     - 99.62
     - transistors, drawn cells extracted
     - schematic
   * - fc_mismatch_stretch (stretch)
     - 97 to 103 kHz
     - 99.18 to 101.6 (10 samples)
     -
     -
     - transistors, drawn cells extracted
     - schematic
   * - fc25_typ
     - 23.75 to 26.25 kHz
     - 25.04
     -
     -
     - transistors, drawn cells extracted
     - schematic
   * - fc25
     - 23.75 to 26.25 kHz
     - 25.04
     - 24.64
     - 24.98
     - transistors, drawn cells extracted
     - schematic
   * - fc25_mismatch
     - 23.75 to 26.25 kHz
     - 24.75 to 25.37 (10 samples)
     -
     -
     - transistors, drawn cells extracted
     - schematic
   * - fc25_stretch (stretch)
     - 24.25 to 25.75 kHz
     - 25.04
     - 24.64
     - 24.98
     - transistors, drawn cells extracted
     - schematic
   * - fc25_mismatch_stretch (stretch)
     - 24.25 to 25.75 kHz
     - 24.75 to 25.37 (10 samples)
     -
     -
     - transistors, drawn cells extracted
     - schematic
   * - dc_gain
     - >= 50 dB
     - 78.17
     - 79.85
     - 74.21
     - extracted ota and bias
     - configured
   * - thd
     - <= -35 dB
     - -52.28
     - -57.32
     - -49.9
     - transistors, drawn cells extracted
     - schematic
   * - thd_stretch (stretch)
     - <= -40 dB
     - -52.28
     - -57.32
     - -49.9
     - transistors, drawn cells extracted
     - schematic
   * - wake
     - <= 25 us
     - 15.19
     - 15.1
     - 13.52
     - transistors, drawn cells extracted
     - schematic
   * - noise
     - <= 150 uVrms
     - 99.92
     - 101.5
     - 104.6
     - transistors, drawn cells extracted
     - schematic
   * - idd_active
     - <= 180 uA
     - 19.97
     -
     -
     - transistors, drawn cells extracted
     - schematic
   * - idd_pd
     - <= 1 uA
     -
     -
     - 0.6687
     - transistors, drawn cells extracted
     - schematic
   * - cmfb_pm
     - >= 45 deg
     - 68.28
     - 73.44
     - 62.53
     - transistors, drawn cells extracted
     - schematic
   * - boost_n_pm
     - >= 45 deg
     - 77.2
     - 78.38
     - 76.39
     - transistors, drawn cells extracted
     - schematic
   * - boost_p_pm
     - >= 45 deg
     - 68.81
     - 71.11
     - 66.53
     - transistors, drawn cells extracted
     - schematic
   * - startup
     - <= 20 us
     - 4.943
     - 6.348
     - 3.689
     - transistors, drawn cells extracted
     - schematic
   * - model_fc
     - <= 3 %
     - 0.9939
     - 0.9116
     - 1.176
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
     - 15.08
     - 14.93
     - 13.52
     - transistors, drawn cells extracted
     - schematic
   * - gm_per_side
     - 4.22 to 4.66 uS
     - 4.47
     -
     -
     - extracted ota and bias
     - configured
   * - fc_mismatch_fast_hot
     - 95 to 105 kHz
     -
     -
     - 99.3 to 101.3 (10 samples)
     - transistors, drawn cells extracted
     - schematic
   * - q_butterworth
     - 0.7036 to 0.7106
     - 0.7068
     - 0.7039
     - 0.7102
     - transistors, drawn cells extracted
     - schematic
   * - fc_mismatch_fast_hot_stretch (stretch)
     - 97 to 103 kHz
     -
     -
     - 99.3 to 101.3 (10 samples)
     - transistors, drawn cells extracted
     - schematic
   * - cal_code
     - 2 to 29
     - 11
     - 25
     - 2
     - transistors, drawn cells extracted
     - schematic
   * - fc_hot_wcs
     - 95 to 105 kHz
     -
     - 99.9
     -
     - transistors, drawn cells extracted
     - schematic
   * - cal_code_hot_wcs
     - 2 to 29
     -
     - 27
     -
     - transistors, drawn cells extracted
     - schematic
   * - sink_margin
     - >= 50 mV
     -
     -
     - 53.99
     - extracted ota and bias
     - configured
   * - rep_cmfb_pm
     - >= 45 deg
     - 63.69
     - 69.98
     - 57.52
     - transistors, drawn cells extracted
     - schematic
   * - model_fc25
     - <= 3 %
     - 0.1234
     - 0.08988
     - 0.07892
     - model against the transistors
     - schematic
   * - startup_output
     - <= 25 us
     - 13.78
     - 17.69
     - 10.33
     - transistors, drawn cells extracted
     - schematic
   * - sleep_entry
     - <= 1000 ns
     - 3.597
     - 4.793
     - 2.668
     - transistors, drawn cells extracted
     - schematic
   * - thd25
     - <= -35 dB
     - -46.99
     - -51.77
     - -44.85
     - transistors, drawn cells extracted
     - schematic
   * - noise25
     - <= 150 uVrms
     - 59.89
     - 63.48
     - 60.67
     - transistors, drawn cells extracted
     - schematic
   * - wake25
     - <= 100 us
     - 47.43
     - 47.48
     - 46.12
     - transistors, drawn cells extracted
     - schematic

The source column is the label that signoff gives the run. It reads "schematic" because the
replica switches and the logic's buffers are simulated from their schematics, with estimated wire
loads between the blocks. The transconductor, the capacitor array, the banks, the bias generator and
the comparator are the drawn cells, extracted with their capacitance, in every bench that holds
them. The model row compares the Verilog-A model with the transistors.

The calibration lands at code 11 at typ, 25 at slow_cold and 2 at fast_hot, and at code 27 on ss,
1.14 V, 70 C with wcs passives, the legal point that needs the most Gm. At these corners and the
source impedances of the Pins table, both ends of the trim therefore keep two spare codes. Known
limitations describes a stiffer vcm. Ten fixed-seed mismatch samples at typ give 99.18 to
101.65 kHz, and ten at fast_hot give 99.30 to 101.28 kHz, so the corner holds the stretch goal of
3% there. With ``fsel`` high the same samples at typ give 24.75 to 25.37 kHz. The fitted Q after
calibration is 0.7068, 0.7039 and 0.7102 at typ, slow_cold and fast_hot.

The reference ratio is set from the whole circuit. For each bit, the comparator's decision point
moves with the charge that the mid-ramp chop shares with the replica's output wiring, with the
preload's pull by the replica's common-mode loop, and with the ratio of the filter's corner to the
replica's ramp. The pull depends on the source impedances of vcm and cal_th. At those of the Pins
table, which every bench uses, ``cal_th`` at 143.9 mV above vcm puts the decision point at
fast_hot, where one code is coarsest (3.0%), half a code above 100 kHz, so the search rounds there.
The design note "Calibration aim" lists the strobe residues of each bit at typ.

The noise figure is from ``.noise`` with the code held, because ngspice devices are silent in
transient, so the noise of the clocked calibration is not included. The wake figure is the slower
of two runs, one after calibration and 10 us of sleep, and one that starts asleep from the DC
operating point with the code held. Both have 50 mV differential at the input.

Drift after calibration
-----------------------

The code is held after power-on, so the corner follows temperature and supply from then on.
``make drift`` calibrates the whole circuit at a corner's temperature, holds the code, and runs
``.ac`` at 0, 27 and 70 C and at 1.14, 1.2 and 1.32 V (``doc/records/drift.md``, on the circuit of
revision abf7d7a, with every drawn block extracted).

.. list-table::
   :header-rows: 1

   * - Calibrated at
     - Code
     - fc at 0 C
     - fc at 27 C
     - fc at 70 C
     - Drift
     - fc from 1.14 to 1.32 V
   * - typ, 27 C
     - 11
     - 100.67 kHz
     - 100.31 kHz
     - 99.53 kHz
     - -162 ppm/K
     - 100.09 to 100.70 kHz
   * - typ, 0 C
     - 11
     - 100.67 kHz
     - 100.31 kHz
     - 99.53 kHz
     - -162 ppm/K
     - 100.42 to 101.10 kHz (at 0 C)
   * - typ, 70 C
     - 12
     - 102.37 kHz
     - 101.99 kHz
     - 101.22 kHz
     - -161 ppm/K
     - 101.02 to 101.57 kHz (at 70 C)
   * - slow_cold, 0 C
     - 25
     - 99.11 kHz
     - 98.78 kHz
     - 98.12 kHz
     - -143 ppm/K
     - 99.11 to 99.73 kHz (at 0 C)
   * - fast_hot, 70 C
     - 2
     - 101.01 kHz
     - 100.53 kHz
     - 99.62 kHz
     - -198 ppm/K
     - 98.91 to 99.62 kHz (at 70 C)

In the runs of the table, at the source impedances of the Pins table, a part calibrated at one end
of the temperature range stays within 2.4% of 100 kHz at the other end, the worst being typ
calibrated at 70 C and cooled to 0 C. The table has no fast part calibrated cold. A part calibrated
cold can drift further. With a stiffer vcm, the fast part calibrated at 0 C that Known limitations
describes fails the 2.4% when heated to 70 C. Calibrate again after power-on if your application
needs the corner closer than that over temperature.

Untrimmed output offset
-----------------------

Narif has no offset trim. With both inputs shorted at 0.4 V and the code from the ``.ac`` search,
the differential output offset over 10 fixed-seed mismatch samples at typ has a mean of -1.29 mV
and a sigma of 2.97 mV, from -5.58 to 4.10 mV. The figures come from ``make offset`` (``signoff sim
signoff/narif.toml offset --corner typ --samples 10 -j 1``, then ``scripts/offset_stats.py``) on
the circuit of revision abf7d7a, with every drawn block extracted. Without mismatch the same bench
gives an offset under 1 nV, so the drawn cells' wiring adds no systematic offset at DC. Because the
filter has a DC gain of one, this is also about the input-referred offset. The layout before the
transconductor's halves were placed about the input pair's centre gave a sigma of 3.04 mV. No bench
simulates a gradient across a cell.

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
with its extracted parasitics and a 5% derate. In the same run the flow routed and timed the block with no
violation in 74 s.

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
with the transconductors' terminal capacitances, the array's as extracted. With ``fsel`` high, the model adds the banks'
capacitance per side, read from an ``.ac`` of the bank cells alone, switched on and off, under the
corner's models. In the CI run above:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Gm (uS)
     - Vlim (mV)
     - Rout (MOhm)
     - C1, C2 (pF)
     - Banks (pF)
     - fc, transistors and model (kHz)
     - fc25, transistors and model (kHz)
     - Errors
   * - typ
     - 11
     - 4.489
     - 178.8
     - 1335
     - 10.02, 20.09
     - 30.12, 60.23
     - 100.32, 99.32
     - 25.04, 25.07
     - 0.99%, 0.12%
   * - slow_cold
     - 27
     - 4.931
     - 238.4
     - 1152
     - 10.86, 21.95
     - 33.08, 66.17
     - 100.90, 99.98
     - 25.09, 25.12
     - 0.91%, 0.09%
   * - fast_hot
     - 2
     - 4.043
     - 158.9
     - 1255
     - 9.17, 18.23
     - 27.15, 54.29
     - 99.62, 98.45
     - 24.98, 25.00
     - 1.18%, 0.08%

C2 here leaves out the ADC driver's 0.25 pF per side, which the model's testbench adds as the
transistor testbench does.

The model reads about 1% below the transistors at 100 kHz, because it leaves out the
transconductors' excess phase, which raises the corner of the transistor filter slightly. At
25 kHz the excess phase matters four times less, and the model agrees within 0.2%.

Two records run on the model, because they are too long for CI. Each was made by its make target
and is committed with its generator. Both were made on the design before the 25 kHz banks and the
trim centring (bias resistor 249u, C1 and C2 at 10 and 20 pF) and were not run again, so their
codes are those of that design.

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

Every block but the replica's switches is drawn, and each drawn cell's area is the bounding box that
its configuration reports. ``make area`` adds them up, and estimates the replica's switches from
their device area scaled by the ratio of drawn area to device area of the transconductor (15.5).
The top level is not drawn, so the sum leaves out the wiring between blocks and the space a
floorplan would take.

.. list-table::
   :header-rows: 1

   * - Part
     - Count
     - Area each (um2)
     - Area (um2)
   * - ota, drawn
     - 5
     - 29103
     - 145516
   * - capacitor array (caps), drawn
     - 1
     - 58597
     - 58597
   * - 25 kHz bank, drawn
     - 3
     - 14166
     - 42498
   * - bias, drawn
     - 1
     - 28326
     - 28326
   * - strongarm, drawn
     - 1
     - 2890
     - 2890
   * - repsw, estimate
     - 1
     - 192
     - 192
   * - narif_cal, Liberty area of its cells
     - 1
     - 1366
     - 1366
   * - logic buffers and gates, Liberty area
     - 1
     - 105
     - 105
   * - total of the cells
     -
     -
     - 279491

The cells of the whole filter therefore take about 0.28 mm2 before a floorplan, of which the banks
are 0.04 mm2. The routed logic block of the flow (0.010 mm2 with its rings) is larger than its cells.

Plots
-----

.. figure:: plots/response.png

   Frequency response after calibration at the three corners, with ``fsel`` low (solid) and high
   (dashed), from ``cal`` with every drawn block extracted (the CI run of 7bf25a9). The right half
   scales each curve to its nominal corner.

.. figure:: plots/wake.png

   Differential output through sleep and wake at typ with 50 mV at the input, from ``wake`` (the
   CI run of 7bf25a9).

.. figure:: plots/thd_amplitude.png

   THD against amplitude on the model (``make thd-sweep``).

.. figure:: plots/fc_code.png

   Corner against trim code on the model (``make trim-search``).

.. figure:: plots/ota_layout.png

   The drawn transconductor (``make plots``).

.. figure:: plots/caps_layout.png

   The capacitor array of C1, C2 and Crep (``make plots``).

.. figure:: plots/bank_layout.png

   One 25 kHz bank with its switches (``make plots``).

.. figure:: plots/bias_layout.png

   The bias generator with its trim DAC (``make plots``).

.. figure:: plots/strongarm_layout.png

   The StrongARM comparator (``make plots``).

Known limitations
-----------------

These are known and open. None of them fails a row of the specification in the run above.

* The sinks below the folding nodes keep 56 mV of saturation margin at fast_hot and code 2, where
  fast_hot lands, but only 35.8 mV at the crossing of slow transistors with low-value passives
  (ss, 1.14 V, 0 C, bcs), which also lands at code 2, and 45.5 mV at slow_cold and code 26. Three
  lengths of the vrefn reference were tried (design note "Sink margin at the lowest code"), and a
  longer one costs the NMOS cascodes at ff with wcs passives more than it gains.
* At the corners run and the source impedances of the Pins table, the trim keeps two spare codes
  at each end, with little more. The decision points sit 0.37 of a code above
  code 2 at ss_bcs and 0.39 below code 30 at ff with wcs passives (design note "Trim centring").
  With a stiffer vcm, a fast part calibrated at 0 C lands on code 1, outside the row cal_code, and
  so do some fast parts under mismatch.
* The mid-ramp chop is not parked and Crep's parasitics do not copy the nodes'. Both terms are the
  same fraction of the ramp at every corner and sit in ``cal_th``. The preload's pull by the
  replica's common-mode loop follows the code and the corner and spreads the decision points from
  99.9 kHz (slow_cold) to 102.3 kHz (ff with wcs passives).
* The mismatch of ``cal`` at slow_cold is not part of CI, because it would take CI past its time
  budget. Run once outside CI on revision abf7d7a (``signoff sim signoff/narif.toml cal --corner
  slow_cold --at temp=0 --samples 10 -j 4``), all ten samples calibrate, at 97.87 to 100.21 kHz and
  24.34 to 24.92 kHz with ``fsel`` high, on codes 24 to 29. The fitted Q runs from 0.7003 to
  0.7066, so three samples lie below the 0.7036 that the row q_butterworth holds at the corners
  without mismatch (``doc/crossings.rst``).
* The replica's switches and the top level are not drawn. The switches are simulated from their
  schematic, the wires between blocks are estimated loads, and the area is the sum of the cells.
* Q sits within 0.05% of the ends of its row at slow_cold and fast_hot: the corners spread it by
  0.90% against the row's 0.99% (design note "Q with every block drawn").
* The records on the model (THD against amplitude, the trim search) were made on the design before
  the 25 kHz banks and the trim centring.
* The noise of the calibration itself is not simulated, because ngspice devices are silent in
  transient.
* The benches simulate each drawn transistor as one instance with its fingers' count as m. The
  kit scales the threshold and mobility mismatch with m, but draws the width and length offsets once
  per instance, so the mismatch runs give each transistor one such draw where the drawn fingers
  would each have one (design note "Fingers merged in the extracted netlists").
