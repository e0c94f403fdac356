Crossings of the ranges
=======================

The corners of the specification pair slow transistors with cold and high-value passives, and fast
transistors with hot and low-value passives. The crossings below take each block's shortest bench
to the other pairings that the specification's ranges allow. They are defined, with the three
corners, in ``benches/blocks/blocks.toml``, which CI does not run.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and MIM
   * - fast_hot_low
     - ff
     - 1.14 V
     - 70 C
     - bcs
   * - ss_bcs
     - ss
     - 1.14 V
     - 0 C
     - bcs
   * - ff_wcs
     - ff
     - 1.32 V
     - 70 C
     - wcs

Every figure below comes from the schematic.

Bias start-up
-------------

``signoff sim benches/blocks/blocks.toml startup --corner CROSSING -j 1`` on the whole circuit. The
reference current must settle within 2% in 20 us (row startup), and the project holds the output to
1% in 25 us (row startup_output).

.. list-table::
   :header-rows: 1

   * - Crossing
     - Reference, slowest event
     - Output, slowest event
     - Result
   * - fast_hot_low
     - 4.82 us (1 us ramp)
     - 10.52 us (1 us ramp)
     - met
   * - ss_bcs
     - 5.78 us (1 us ramp)
     - 12.34 us (1 us ramp)
     - met
   * - ff_wcs
     - 4.55 us (1 us ramp)
     - 14.28 us (1 us ramp)
     - met

Transconductor
--------------

``signoff sim benches/blocks/blocks.toml ota_gain --corner CORNER --at code=N -j 1``. The margins
are vds less the model's saturation voltage at the DC operating point, at code 31 for the
cascodes. The project's bar is 50 mV. The gain is the lowest of codes 0, 13, 31 and N, and Gm is
per side at code 13.

.. list-table::
   :header-rows: 1

   * - Corner
     - NMOS cascode, code 13 / 31
     - PMOS cascode, code 31
     - Sink, code 0
     - gain_db
     - gm_us
   * - typ
     - 129 / 116 mV
     - 435 mV
     - 34 mV
     - 77.94
     - 4.419
   * - slow_cold
     - 180 / 170 mV
     - 409 mV
     - 19 mV
     - 79.82
     - 3.995
   * - fast_hot
     - 83 / 59 mV
     - 498 mV
     - 19 mV
     - 72.70
     - 4.905
   * - fast_hot_low
     - 84 / 60 mV
     - 324 mV
     - 18 mV
     - 72.62
     - 4.877
   * - ss_bcs
     - 176 / 164 mV
     - 390 mV
     - 20 mV
     - 79.80
     - 4.886
   * - ff_wcs
     - 94 / 70 mV
     - 523 mV
     - 12 mV
     - 71.76
     - 4.012

Every cascode keeps the 50 mV bar at code 31. The sinks below the folding nodes keep only 12 to
20 mV at code 0 away from typ, and 26 mV at fast_hot code 4, where the search lands there. The gain
at code 0 moved by less than 0.5 dB when ``vrefn`` got its own self-cascode, so the sinks are
listed here and not mended.

At ff_wcs the whole circuit calibrates at code 31 with 101.92 kHz (``signoff sim
benches/blocks/blocks.toml cal --corner ff_wcs -j 1``), so that crossing has no code spare. Its
THD is -61.70 dB with the code search of ``thd`` landing on code 30 (same command with ``thd``).

Calibration after the trim centring
-----------------------------------

With the bias resistor at 228u, ``cal_th`` at 143.9 mV and C1 and C2 resized for Q, the whole
circuit calibrates at both fast and hot crossings with codes to spare. These runs use
``cal_residue``, the copy of ``cal`` that also prints the strobe residues, with the transconductor
as its drawn and extracted cell: ``signoff sim benches/blocks/blocks.toml cal_residue --corner
CROSSING --samples 0 -j 1``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - fc
     - Decision point
   * - fast_hot_low
     - 2
     - 99.21 kHz
     - code 2.77
   * - ss_bcs
     - 2
     - 99.23 kHz
     - code 2.37
   * - ff_wcs
     - 29
     - 101.82 kHz
     - code 29.61

ff_wcs is the top of the trim, 0.39 of a code below 30. Slow transistors at 1.14 V and 70 C with
wcs passives land at code 28 with 100.15 kHz, and that point is a row of the project (``signoff
sim signoff/narif.toml cal --corner slow_cold --at temp=70``). ss_bcs is the bottom of the trim,
0.37 of a code above 2, and there ``ota_gain`` at code 2 leaves the sinks only 35.8 mV, against
the project's bar of 50 mV (design note "Sink margin at the lowest code").
With the same settings, ``ota_gain`` at ff_wcs and code 29 gives 23.7 mV of margin on the NMOS
cascodes, 84.2 mV on the sinks and 74.15 dB of gain (``--at code=29``). The table above, from
before the move, is kept as it was measured.

Replica switches and comparator
-------------------------------

``signoff sim benches/blocks/blocks.toml BENCH --corner CROSSING -j 1``. ``replica_preload`` held
the transconductor as it stood before its ``vrefn`` self-cascode was final.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - fast_hot_low
     - ss_bcs
     - ff_wcs
   * - ``repsw_ron``
     - cal_in and vcm input switch, highest
     - 6.30 kOhm
     - 64.7 kOhm
     - 3.66 kOhm
   * -
     - output chopper, highest
     - 3.03 kOhm
     - 27.2 kOhm
     - 1.74 kOhm
   * -
     - preload switch, highest
     - 1.44 kOhm
     - 11.6 kOhm
     - 0.82 kOhm
   * -
     - en switch, highest
     - 19.8 kOhm
     - 34.2 kOhm
     - 15.2 kOhm
   * -
     - ``vbp_rep`` when off, lowest
     - 1.14 V
     - 1.14 V
     - 1.32 V
   * - ``repsw_charge``
     - preload error
     - -0.061 mV
     - +0.019 mV
     - -0.064 mV
   * -
     - chop loss, with the estimated ota load
     - -0.82%
     - -0.84%
     - -0.78%
   * -
     - chop loss, switches alone
     - -0.17%
     - -0.23%
     - -0.14%
   * -
     - supply current with en low
     - 10.7 nA
     - 0.085 nA
     - 12.4 nA
   * - ``replica_preload``
     - preload error at codes 4, 13 and 27
     - -1.81, -2.54, -3.60 mV
     - -0.10, -0.15, -0.23 mV
     - -1.61, -2.18, -3.13 mV
   * -
     - chop loss at codes 4, 13 and 27
     - -0.56, -0.31, +0.09%
     - -0.56, -0.23, +0.34%
     - -0.74, -0.69, -0.64%
   * - ``strongarm_decide``
     - decision time for 1 mV
     - 25.1 ns
     - 38.8 ns
     - 17.8 ns
   * -
     - kick against the decision
     - 31.7 uV
     - 33.6 uV
     - 27.5 uV
   * -
     - common-mode kick
     - 211 mV
     - 158 mV
     - 259 mV
   * -
     - wrong decisions
     - 0
     - 0
     - 0
   * - ``strongarm_idle``
     - idle current, out high and out low
     - 6.47, 6.42 nA
     - 0.197, 0.195 nA
     - 11.8, 11.7 nA
   * - ``repsw_held``
     - largest shift for 1 pA into any node, held and asleep
     - 4.4 uV
     - 0.11 uV
     - 3.4 uV
   * - ``strongarm_held``
     - largest shift for 1 pA into any node, idle
     - 3.8 uV
     - 0.80 uV
     - 4.1 uV

Both blocks work at every crossing. The preload error at fast_hot_low and ff_wcs, up to 3.6 mV at
code 27, is the open error of the closed output chopper that the design note "Replica preload pulled by
the ota's common-mode loop" describes. At ff_wcs, where the search lands at code 31, it stays in the calibration.

Mismatch at slow_cold
---------------------

CI runs the mismatch of ``cal`` at typ and at fast_hot. The slow_cold mismatch is run outside CI,
on the extracted transconductor, with ``signoff sim signoff/narif.toml cal --corner slow_cold
--samples 10 -j 2``.

.. list-table::
   :header-rows: 1

   * - Sample
     - Code
     - fc
   * - nominal
     - 30
     - 100.84 kHz
   * - 1
     - 31
     - 98.99 kHz
   * - 2
     - 29
     - 100.21 kHz
   * - 3
     - 31
     - 99.12 kHz
   * - 4
     - 31
     - 101.47 kHz
   * - 5
     - 29
     - 100.61 kHz
   * - 6
     - 30
     - 101.23 kHz
   * - 7
     - 31
     - 100.12 kHz
   * - 8
     - 30
     - 101.65 kHz
   * - 9
     - 31
     - 101.47 kHz
   * - 10
     - 31
     - 100.22 kHz

Every sample meets the corner row and its stretch row. Six of the ten land at code 31, so
slow_cold keeps no spare code under mismatch.

The first run of this deck, at revision ef6375d, gave no value in samples 3, 5, 7, 9 and 10,
where the operating point of the held ``.ac`` failed, and in sample 8, where the transient stopped
at its first time point. The comparator's SR latch had two operating points once idle, and gmin
stepping could also carry the idle replica switches off their rails. The top now sets the
decision high while ``cal_en`` is low, and the held states start the replica switches and the
comparator from their logic levels by ``.nodeset``. The design note "Held operating point at
slow_cold under mismatch" records the cause and both attempts. The operating point at the first
time point, with the logic in reset, still converges only through ngspice's transient fallback in
most samples.

Mismatch at slow_cold after the trim centring
---------------------------------------------

``signoff sim signoff/narif.toml cal --corner slow_cold --at temp=0 --samples 10 -j 8`` was run once
outside CI during the 25 kHz corner work, on a revision that was later squashed into b539276 and
is no longer in the history. Every sample calibrates below code 31, where six of ten samples of the
design before the trim centring landed at code 31.

.. list-table::
   :header-rows: 1

   * - Figure
     - Over ten samples
   * - code
     - 25 to 30
   * - fc
     - 98.41 to 99.94 kHz
   * - fc25
     - 24.56 to 24.94 kHz
   * - fitted Q
     - 0.7021 to 0.7044

Mismatch at slow_cold with every block drawn
--------------------------------------------

The same command, with ``-j 4``, was run once outside CI on revision abf7d7a, where the
transconductor, the capacitor array, the banks, the bias generator and the comparator are
extracted. Every sample calibrates, and the highest code is 29, which keeps two spare codes.

.. list-table::
   :header-rows: 1

   * - Figure
     - Over ten samples
   * - code
     - 24 to 29
   * - fc
     - 97.87 to 100.21 kHz
   * - fc25
     - 24.34 to 24.92 kHz
   * - fitted Q
     - 0.7003 to 0.7066

Three samples (0.7003, 0.7026 and 0.7029) lie below the 0.7036 that the row q_butterworth holds at
the corners without mismatch. The lowest sample, at 97.87 kHz and 24.34 kHz, stays inside the
stretch goal of 3% at both corners.

