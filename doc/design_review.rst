Design review
=============

The plan was reviewed before any design work by reading alone, against the specification and its
limits. Each finding below carries its failing case, its severity, the fix that the design took and
the bench or record that covers it. A second reading of the plan added R2-1 and R2-2. R4-1 to
R4-10 come from a review of the circuit that was signed off at 100 kHz, and of the plan for the
25 kHz corner and the trim centring. Figures quoted here come from the schematic with the extracted
transconductor, except those of R4-4, which come from the circuit with every drawn block
extracted, and the README names the runs behind them.

.. list-table::
   :header-rows: 1
   :widths: 8 30 10 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - The comparator saw one side of a differential ramp. One side reaches only half the ramp, so
       no bit is cleared and the code ends at 31 at every corner.
     - blocker
     - The preload sets Crep to -(cal_th - vcm) and the StrongARM compares capp with capn, so the
       decision is differential and the replica's common mode cancels.
     - ``cal`` at every corner and over mismatch (rows fc, fc_mismatch), which prints the code.
   * - DR-2
     - A floating capacitor between the outputs counted once, which put the corner at 50 kHz.
     - blocker
     - Gm is the current into each output per volt of differential input and C is per side, with a
       floating capacitor counting twice. R2-2 completes the same correction.
     - ``cal`` (fc) and ``ota_gain``, which prints Gm per side beside the gain.
   * - DR-3
     - A 40 mV ramp input compressed the degenerated pair's Gm by 2 to 2.3%, so the trimmed filter
       landed high.
     - major
     - cal_in - vcm is 20 mV over 8 clocks, which keeps the compression between 0.2 and 0.7%. The
       typical mean is taken out of cal_th.
     - ``cal`` at slow_cold and fast_hot. The model's trim-search record is not built yet and is
       listed as pending.
   * - DR-4
     - At the mid-ramp chop, capacitance on the ota side of the crossbar is reversed across the
       ramp and loses C_ota/Crep of it.
     - major
     - All of Crep's MIM sits on the capacitor side of the output chopper and the ota side is kept
       small. The measured mean loss is taken out of cal_th.
     - ``cal`` over mismatch (fc_mismatch) and the replica switch record in ``doc/notes``.
   * - DR-5
     - The fc error budget summed to 5.15% and left out Q, which moves with Gfb G2/Gq.
     - major
     - Systematic terms add and random terms add in quadrature, 4.5% in all, with a rounding offset
       of 1.5% and tails of at least 60 um2.
     - ``cal`` at every corner and fc_mismatch with 10 samples.
   * - DR-6
     - Three CMFB loops in parallel on node 1 triple the loop gain, and a one-ota bench cannot see
       it.
     - major
     - The otas of one node share one control net, node 1 has three times node 2's grounded MIM,
       and the loop is measured on node 1 with all three loops broken at once.
     - ``stab`` (row cmfb_pm) on the biquad.
   * - DR-7
     - The bench clock kept running after calibration, and about 20 flops at 1.32 V draw 0.6 to
       0.7 uA.
     - major
     - The logic gates its clock with the kit's clock-gate cell once done, and bias_en follows wake
       through a gate.
     - ``supply`` at fast_hot (row idd_pd), with the clock running and the logic in kit cells.
   * - DR-8
     - The trim was not centred, so slow_cold pinned at code 31 with nothing spare.
     - major
     - The ota is sized so that the typical corner lands near code 13, which leaves slow_cold near
       27 and fast_hot near 4. On the schematic the search lands at code 14 at typ, 30 at
       slow_cold (code 31 spare) and 4 at fast_hot (``signoff sim signoff/narif.toml cal --corner
       CORNER --samples 0``).
     - ``cal`` prints the code at every corner.
   * - DR-9
     - With every filter bench calibrating in transient, CI needed about 120 CPU-minutes.
     - major
     - Only ``cal`` and ``wake`` calibrate in transient. ``thd``, ``noise`` and ``supply`` find
       their code by a search on ``.ac`` in the same run, and the logic appears as kit cells only
       in the short asleep part of ``supply``.
     - The CPU time of each bench, recorded with the first circuit.
   * - R2-1
     - The wake bench woke from a short sleep with the filter capacitors still at their final
       voltage, so it measured little more than the bias recovery. After a long sleep, leakage
       leaves both nodes at an arbitrary common mode with the signal lost.
     - major
     - ``wake`` also starts asleep from the DC operating point, with the held code and the 50 mV
       input applied, and reports the slower of its two runs.
     - ``wake`` (rows wake and, for the run from sleep alone, the project's row wake_from_sleep)
       at every corner. At slow_cold the operating point fails and both rows are pending.
   * - R2-2
     - The filter equations lost a factor of two. Each output receives Gm vin and the other -Gm
       vin, so the differential node obeys C dv/dt = 2 Gm vin, and the planned values give 199 kHz
       and a search that ends at code 0.
     - blocker
     - Gm stays at 4.44 uS per side for the noise budget, and C1, C2 and Crep double to 10, 20 and
       10 pF per side, which keeps the 1:7.2 reference ratio.
     - ``cal`` (fc) and the project's row gm_per_side on ``ota_gain`` (Gm per side at code 13,
       4.22 to 4.66 uS at typ).
   * - R3-1
     - Each ota found that it was asleep from ``vbp`` through a detector whose node only leakage
       pulled down. At typ the output integrator's ``asleep`` line was still at 65 uV 5 us after
       bias_en fell, so the wake edge landed mid-transition, and at slow_cold the transition took
       far longer.
     - major
     - The detector is gone. The ota has a port ``en`` fed by the bias_en buffer, and its sleep
       lines follow that logic level. ``asleep`` of the output integrator reaches its rail 0.73,
       1.05 and 0.53 ns after bias_en falls at typ, slow_cold and fast_hot (``signoff sim
       signoff/narif.toml wake --corner CORNER``).
     - ``wake`` (the project's row sleep_entry, at most 1 us, printed in ns) at every corner.
   * - R3-2
     - ``fc``, ``thd``, ``noise``, ``wake`` and ``wake_from_sleep`` gave no value at slow_cold,
       held and asleep, because nodes of ``repsw`` and ``strongarm`` that only off devices touch
       were set by femtoamps at 0 C.
     - blocker
     - Every such node gets a path to a rail through an on device in the held and asleep states.
       In ``repsw`` each NOR stack node has an NMOS to vss while its rail-side PMOS is off. In
       ``strongarm`` the latch stacks have PMOS holders to vdd, and the tail and the integrating
       nodes go to vss while the clock is low, through long devices at the integrating nodes to
       keep the offset. 1 pA into any node of either cell now moves it by at most 5 uV at the
       three corners and the three crossings (``repsw_held`` and ``strongarm_held`` in the block
       configuration), against 45 and 720 mV/pA before. A sleeping ota pins ``vbtop`` and
       ``mb3`` and the sleeping bias pins ``kicksrc``, which had only leakage at 0 C. The
       comparator's SR latch keeps two valid states in the held state, so the benches set it by
       ``.nodeset`` beside the ``.ic`` they already gave it.
     - Every row measured at slow_cold in ``signoff run``.
   * - R3-3
     - ``vrefn`` rose with the code to 0.31 V at ff and 70 C, so with wcs passives, where the
       search lands near code 30, the NMOS cascodes kept about 0.07 V.
     - major
     - ``vrefn`` has its own self-cascode and rises only 25 mV (typ) to 52 mV (fast_hot) over the
       trim range. At code 31 the NMOS cascodes keep at least 59 mV above the model's saturation
       voltage at the three corners and the three crossings, and the PMOS cascodes at least
       324 mV. At ff_wcs the search lands at code 31 (101.92 kHz) and ``thd`` gives -61.7 dB.
     - ``ota_gain`` prints the margins at its code (``--at code=31``), and the crossings record
       holds ``ota_gain``, ``cal`` and ``thd`` at ff_wcs.
   * - R3-4
     - Mismatch ran only at typ, where one code moves fc by about 1.8%. At fast_hot one code moves
       it by about 3.5% and the search lands near code 3, so a sample whose decision point sits
       low lands a code lower, close to the limit.
     - major
     - The project's row fc_mismatch_fast_hot runs ten fixed-seed samples of ``cal`` at fast_hot
       beside fc_mismatch at typ. The slow_cold mismatch ran once outside CI and is recorded in
       the crossings record: 4 of 10 samples gave 98.99 to 101.47 kHz, two of them at code 31,
       and 6 found no operating point, which stays open.
     - ``cal`` (rows fc_mismatch and fc_mismatch_fast_hot).
   * - R3-5
     - ``startup`` held the tail drains with a controlled source and never ramped the supply on the
       whole circuit, so the otas' own references and sleep lines never started from a ramp.
     - major
     - ``startup`` ramps the supply of the whole circuit in 1 us and in 100 us with the logic in
       reset as kit cells, then raises wake with the code held. The reference current is seen
       through one more tail copy on ``vbp`` beside its real loads, and the filter output is timed
       too.
     - ``startup`` (row startup, and the project's row startup_output for the output within 1%)
       at every corner.
   * - R3-6
     - The block decks ran through a script of their own that wrote corner headers and seeds.
     - minor
     - The block decks and the crossing corners sit in a configuration of their own outside
       ``signoff/`` (``benches/blocks/blocks.toml``), run with ``signoff sim``.
     - The crossings record.
   * - R4-1
     - The calibration aimed about 3% high at typ. At the chop Crep shares charge with the ota
       side of the crossbar, the filter sat above what the replica's ramp predicted, and cal_th
       allowed for a loss of the wrong sign.
     - major
     - ``cal_th`` (143.9 mV) is set from the strobe residues of the whole circuit, so the chop's
       step, the preload's pull and the ratio of the filter's corner to the ramp are in the aim
       with their signs. The chop is not parked and Crep is unchanged, because both terms are the
       same fraction at every corner. The design note "Calibration aim" has the residues.
     - ``cal`` at every corner and over mismatch at typ and fast_hot; ``cal_residue`` in the block
       configuration.
   * - R4-2
     - On ss at 1.14 V and 70 C with wcs passives, and at ff_wcs, the search kept every bit.
     - major
     - The bias resistor went from 249u to 228u, 10% more current. Typ lands at code 11, fast_hot
       at 2, ff_wcs at 29 and the hot wcs point at 28 (design note "Trim centring").
     - The project's rows cal_code, fc_hot_wcs and cal_code_hot_wcs; the crossings record.
   * - R4-3
     - The sinks below the folding nodes kept 19 mV at fast_hot and code 0.
     - minor
     - The ``vrefn`` bottom is 3u/27.5u, and the sinks keep 56 mV at fast_hot and code 2, where
       fast_hot lands. ss_bcs lands at code 2 too and keeps only 35.8 mV, slow_cold 45.5 mV at code
       26, which stays open (design note "Sink margin at the lowest code").
     - The project's row sink_margin.
   * - R4-4
     - The transconductor's layout puts the two sinks at the two ends of one row, and each tail with
       its top source and cascode on its own side of the input pair, so a gradient across the cell
       becomes a differential current at the folding nodes.
     - major
     - Fixed. The sinks, the common-mode sinks, the NMOS cascodes, the tails and the top sources are
       split in halves placed in mirrored order about a row axis, and every row with an axis is
       aligned over the input pair's centre; ``layout/ota.py`` prints each pair's centroid (0.00 um
       from the centre for every one). The PMOS cascodes stay whole beside their outputs, and the
       bias diode takes fingers as wide as the tail halves (design note "Transconductor halves
       placed about the pair's centre").
     - ``signoff/ota.toml`` (DRC, LVS and the input-pair fault) in the CI run that the README names,
       and the offset record redone on the new cell (the datasheet's "Untrimmed output offset",
       revision abf7d7a: sigma 2.97 mV against 3.04 mV). No bench simulates a gradient.
   * - R4-5
     - Banks of exactly three times each node's capacitance put fc25 0.35% to 1.6% below fc/4,
       because the excess phase lifts fc by about 1% and fc25 by a quarter of that.
     - minor
     - The bank's floating MIM is sized on the simulated fc25/fc at typ (``cells/size_bank.py``),
       which gives fc25/fc of 0.24998 at typ, 0.24945 at slow_cold and 0.25037 at fast_hot, and
       0.24988 to 0.25001 over ten mismatch samples at typ.
     - The rows fc25_typ, fc25 and fc25_mismatch on ``cal``.
   * - R4-6
     - The Gm row was measured at code 13, where typ no longer lands.
     - minor
     - ``ota_gain`` sweeps code 11, where typ lands, and reads Gm there.
     - The project's row gm_per_side.
   * - R4-7
     - A rounding offset of 1.5% was set for steps of 1% to 3.75%.
     - minor
     - The decision point sits half of the coarsest landing step above 100 kHz. That step is
       3.0% at fast_hot (codes 2 to 3), measured on the held filter, so the offset is about 1.55%.
     - Row fc_mismatch_fast_hot.
   * - R4-8
     - Asleep with fsel low, the otas pull both nodes to vss while the hold switches keep the bank
       plates at vcm, so each open bank switch stands off 0.4 V and leaks from vcm at ff and 70 C.
     - minor
     - The bank switches follow the sleep state. Asleep, the top's gates close the bank switches
       and open the hold switches whatever fsel is, so the plates follow the nodes and only the
       minimum hold switches stand off 0.4 V. The current from vcm asleep at fast_hot is 2.08 nA
       with fsel low and with fsel high.
     - ``supply``, which prints the current from vcm asleep at both levels of fsel.
   * - R4-9
     - The calibrated response had Q of 0.7177 at typ, 0.7149 at slow_cold and 0.7210 at
       fast_hot, so the -3 dB frequency that the rows read lay 1.1% to 1.9% above f0.
     - major
     - C1/C2 is scaled by 0.970 with C1 C2 kept, sized on the fitted Q at the corners
       (``netlists/size_biquad.py``), and ``cal`` prints the fitted f0 and Q beside fc.
     - The project's row q_butterworth at every corner.
   * - R4-10
     - ``stab`` did not break the replica's common-mode loop.
     - minor
     - ``stab`` breaks it at the ota's common-mode control, with Crep and the comparator on the
       plates, at code 29, the highest that any corner or crossing lands on.
     - The project's row rep_cmfb_pm at every corner.
   * - R5-1
     - A stiffer vcm, softer references or a slower clock lower the calibrated corner, and the
       datasheet allowed them.
     - minor
     - The README and datasheet name the benches' source impedances and an exact 1 MHz clock.
     - ``cal``
