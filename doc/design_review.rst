.. ==============================================================================
.. design_review.rst          Review faults of the plan and what covers them
.. ==============================================================================

=============
Design review
=============

1 First review
==============

The plan was reviewed once before any block was drawn. Seven faults were
found, and the plan was changed to mend each one. The table below names, for
each fault, the test or run that must show the mend holds, and where that
stands in the project.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Fault
     - Test or run
     - State
   * - R1
     - The main pair's gm was taken at a gm/Id of 30, where pfet_01v8 gives 18
       to 19 per volt, so the unity-gain frequency fell to 0.9 MHz.
     - Sizing test of the sizing code's gm against ngspice operating points at
       the three corners, and the loop bench on the schematic and after
       extraction.
     - Partly covered. tests/test_sizing_half.py holds bluprim.sizing_half's
       main gm within 5 % of the gm at ppaz_half's own operating point at
       the three corners, and the half_loop bench reads 1.49 MHz or more on
       the schematic and 1.45 MHz or more after extraction. ppaz_amp's loop
       bench reads 1.306 MHz or more on its schematic at the three corners
       and at the twelve crossings (ppaz_amp datasheet, sections 4 and 5).
       The amplifier is not laid out yet (unbuilt:ppaz_amp).
   * - R2
     - The class-AB loop at L = 0.15 um ran away by drain-induced barrier
       lowering, and the supply current broke its limit at ff_cold.
     - Operating point of ppaz_half's output stage at the three corners and at
       1.62 and 1.98 V, holding the quiescent current within 30 %, and the
       supply bench at ff_cold.
     - Partly covered. The half_iq bench reads the output stage's current
       after extraction at the three corners and at 1.62, 1.8 and 1.98 V.
       With cascoded stack feeds it stays within -29.7 % and +27.0 %, the
       least margin at ff_cold and 1.62 V, and the floating share stays at
       30.1 % or more. ppaz_amp's supply bench reads 77.81 uA at ff_cold
       and 86.90 uA or less at the twelve crossings on its schematic, and
       112.39 uA at ff, 125 C, 1.98 V with low passives and the resistor's
       coefficient restored (ppaz_amp datasheet, sections 4 to 6).
   * - R3
     - The auxiliary tail was too small to cancel the offset it must null.
     - DC sweep of the nulling loop with 25 mV either way at the main input,
       and the injection bench at 20 mV as a characterisation case.
     - Partly covered. The half_null bench sweeps the main input's offset
       to 80 mV either way, and nulling cancels it to 100 uV or less up to
       50, 52 and 46 mV at tt, ss_hot and ff_cold, on the schematic and
       after extraction alike. The
       injection bench is not built (unbuilt:bench_inject).
   * - R4
     - Hold droop was budgeted at femtoamperes where the hold node's junctions
       leak tens of picoamperes at 125 C.
     - A 50 us droop bench on ppaz_azswitch at ss_hot and at ff 125 C 1.62 V,
       and the offset bench's drift print.
     - Partly covered. The droop row of ppaz_azswitch holds the hold node
       for 50 us at the three corners after extraction, with gmin at 1e-15,
       which converged at every corner. The same bench on the extracted cell
       at ff, 125 C and 1.62 V read -1.91 uV with that gmin and 14.6 uV with
       ngspice's default (runs of issue 8). The offset bench's drift print is
       not built (unbuilt:bench_offset).
   * - R5
     - The injection bench found its device by name, which extraction
       renumbers and splits.
     - Cases with an extracted-style netlist in tests/cases/, and the injection
       bench at tt.
     - Open. The injection bench is not built (unbuilt:bench_inject).
   * - R6
     - CI could not end within 60 minutes on two cores.
     - A timed `signoff run -j 2` of ppaz.toml with its faults.
     - Partly covered. With ppaz_amp's loop, supply and glitch benches on
       its schematic and its crossing rows, `signoff run signoff/ppaz.toml
       -j 2` took about 38 minutes and the whole `.ci/run` 47 min 01 s wall,
       84 CPU minutes, pinned to two cores on a clean clone of commit
       94fa200. The half's null bench takes the most, about 3.4 CPU minutes
       for each of its 15 runs with KLU. The offset and injection benches
       are not built (unbuilt:bench_offset, unbuilt:bench_inject).
   * - R7
     - The layout check wanted every ring tied to a supply, but the input
       pairs' rings are tied to their common source.
     - The layout check passes a pair whose ring is tied to its common source
       and fails the same pair with its ring tied to VDD.
     - Covered. tests/test_layoutcheck.py passes the pair whose ring is tied
       to S and fails it with the ring tied to VDD, and `make check-layout`
       passes bp_diffpair_p and bp_pairs_p, whose n-well rings are tied to
       their pairs' common sources.

2 Second review
===============

A second reading of the plan and the specification found the two cases
below. Both were worked by hand, since neither part is built, and both hold
for the plan. Each rule now stands in the open item of the part it governs.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - No.
     - Case
     - Rule for the part
     - State
   * - S1
     - The loop bench drives the amplifying half's hold node from a source, so
       the node cannot move. With 4 fF from the half's output to its 4 pF hold
       node, 1 V at the output moves the hold node by 1 mV, which the
       auxiliary pair (a fifth of the main gm) turns into 200 uV at the main
       input. That alone limits the gain to 74 dB against the 80 dB row.
     - The loop bench sets the hold node's level through a 1e12 H inductor,
       so that at 10 Hz the node floats on its extracted coupling.
     - Partly covered. The half_loop bench sets the amplifying half's hold
       node through 1e12 H on a 7.5 pF bench capacitor, and reads 98.1 dB or
       more after extraction. The row hold_coupling reads 0 fF from HALF_OUT
       and OUT to HOLD in the extracted half. ppaz_amp's loop bench leaves
       the amplifying half's hold net floating from 1 Hz up through 1e12 H,
       and reads its gain from the clocked circuit, where the hold net floats
       on its own sampling cell, 95.90 dB or more on the schematic. The
       amplifier's own coupling waits for its layout (unbuilt:ppaz_amp).
   * - S2
     - At a phase change the half that nulled joins OUT with its 7 pF Miller
       capacitor charged to the nulling level. With the half at 0.15 V and OUT
       at 0.3 V, charge sharing with the 10 pF load steps OUT by
       0.15 V x 7 / 17, about 62 mV, against the 10 mV glitch row.
     - While a half nulls, its signal-phase compensation capacitor leaves the
       half's inner node and keeps its other plate on OUT, so that it holds
       its charge, and nulling has a compensation capacitor of its own.
     - Covered on the schematic. ppaz_half lifts Cc off GATE_N by S_cc and
       keeps its other plate on OUT. The phase-change study,
       build/reports/phase_step.txt from `make study-phase-step`, steps OUT
       by 1.06 to 2.68 mV as built. With one Cc and no switch it steps OUT by
       -85 to -99 mV for a difference of -150 mV, and at every difference by
       1.35 to 1.60 times the charge-sharing estimate. ppaz_amp's glitch
       bench steps OUT by up to 12.99 mV on its schematic, against the
       stretch row's 10 mV, for a cause not yet found (unbuilt:glitch).

3 Third review
==============

The amended amplifier plan was reviewed once more, with short runs on the
kit's combined models and the extracted bp_switch in place of the sampling
switch. Four faults were found and one stated reason was wrong. The table
below gives each in turn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Fault and failing case
     - Severity
     - Mend in the plan
     - Test or run, and its state
   * - T1
     - The coupling budget of 0.5 fF from a half's output to its hold node
       is spent by the switch cell alone, since the extracted bp_switch has
       1.08 fF from IN to HOLD in its wiring. On a 4 pF hold capacitor that
       limits the gain to about 85 dB at tt and 83 dB at ss_hot, before OUT's
       own coupling is counted, and the common-mode rejection meets the same
       ceiling.
     - medium
     - The coupling C_x sums the extracted capacitance from the half's output
       and from OUT to the hold net. The hold capacitor is sized from it for
       a ceiling of 90 dB or more, which takes 8 pF.
     - Partly covered. bluprim.sizing takes C_x as an input, and the own row
       azswitch_coupling reads 1.054 fF from IN to HOLD in the extracted
       ppaz_azswitch at every corner, against the 1.08 fF that the sizing
       assumed. The half's own row hold_coupling, whose limit of 0.10 fF is
       what the 90 dB ceiling leaves at ff_cold, reads 0 fF in the extracted
       ppaz_half. The common-mode rejection is not benched
       (unbuilt:bench_cmrr).
   * - T2
     - The second simulation meant to restore the resistor's lost temperature
       coefficient used the older model set, whose tc1 is only -1.47e-3. It
       would read the fast-hot supply current near 139 uA where about 157 uA
       is expected, and the unity-gain frequency at ff_cold about 17 %
       high.
     - medium
     - The second simulation stays on the combined models and scales each
       xhigh_po body length by 1 + tc1 dT + tc2 dT^2, at 125 C for the supply
       current and at -40 C for the loop rows.
     - Partly covered. benches/bias/restore_tc.py scales the bodies of the
       extracted reference, and with the coefficient its unit current reads
       0.686 uA at -40 C and 1.900 uA at 125 C against 1.034 uA at 27 C
       (datasheet of bias_ref, section 5). `make study-amp-tc` runs
       ppaz_amp's supply bench at 125 C and its loop bench at -40 C on its
       schematic with the bodies scaled, and every row holds: 112.39 uA at
       ff, 125 C, 1.98 V with low passives, and 1.293 MHz and 84.9 degrees
       or more (ppaz_amp datasheet, section 6).
   * - T3
     - A gain read by AC analysis at 10 Hz counts the off sampling switch's
       channel conductance, about 1.9 pS at ff and 125 C, as a coupling to
       the floating hold node. That reads as a ceiling of 70.5 dB with the
       hold node at 0.25 V and 56.6 dB at 0.15 V, while in the clocked
       circuit the node is refreshed every period and moves by only 2.4e-5
       of the difference per phase.
     - medium
     - The gain rows come from a clocked bench in the inverting configuration
       at two output levels. Unity-gain frequency and phase margin stay on
       the AC probe.
     - Covered on the schematic. ppaz_amp's loop bench reads each half's
       gain with the clock running in the inverting configuration, from
       two output levels over the settled part of the half's phase, 95.90 dB
       or more at the three corners. tests/test_amp_benches.py reads a
       stand-in's known gains back within 0.002 dB, and 72.04 dB where a
       hold coupling limits it. The rows after extraction wait for the
       amplifier's layout (unbuilt:ppaz_amp).
   * - T4
     - A nulling compensation capacitor left on the half's output shares its
       charge with Cc at every return to OUT, about 0.17 of the difference
       between the nulling level and OUT. A macro-model run gave -6.9, -13.8
       and -20.7 mV for differences of -50, -100 and -150 mV, against the
       10 mV glitch row.
     - low
     - Cc_null has its own switch at its output-side plate, which floats
       while the half amplifies, so that Cc alone compensates the signal
       loop.
     - Covered on the schematic. S_ccn lifts Cc_null off HALF_OUT while the
       half amplifies. In the phase-change study, Cc_null left on HALF_OUT
       adds 0.83 to 1.40 times the estimate to the step as built, -10.5 to
       -34.3 mV for differences of -50 to -150 mV. The study also found
       that with the plan's phases GATE_N had neither capacitor for the
       20 ns gap, and a run of the study on those phases stepped OUT by -35
       to +78 mV, so S_cc and S_ccn close on the complements of the other
       phase. ppaz_amp's glitch bench misses its stretch row on the
       schematic (unbuilt:glitch).
   * - T5
     - The plan said that a deck's own definition of vdd would run every
       corner at 1.8 V. signoff writes the corner's parameters after a deck
       as well, so a deck bench is safe, and only the decks that a command
       bench writes itself are exposed.
     - low
     - The stated reason is corrected, and a command bench takes the corner
       from the ``SIGNOFF_`` variables.
     - Covered for the benches that exist. The command bench
       azswitch_coupling writes no deck and prints the supply it ran at,
       and tests/test_ppaz_benches.py fails it when ``SIGNOFF_VDD`` is missing.

4 Fourth review
===============

The amended plan was reviewed with the temperature and supply crossings of
the built blocks' short benches on their schematics. Five faults were found,
each at a corner's process and passives away from its own temperature and
supply. The table below gives each in turn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - No.
     - Fault and failing case
     - Severity
     - Mend in the plan
     - Test or run, and its state
   * - U1
     - The class-AB loop of L = 0.15 um devices holds its quiescent current
       only where every loop device sees its partner's source-drain voltage.
       The floating pfet's source-drain voltage follows the supply while its
       stack partner is a diode, so the built half ran from 63 % low at tt,
       -40 C, 1.62 V to 114 % high at ff, 125 C, 1.98 V, with 2 % of the
       floating current in the floating pfet at ss, -40 C, 1.62 V.
     - high
     - The floating pfet's stack partner takes its drain from a copy of the
       output nfet's gate level, so that both see the same source-drain
       voltage, and a local loop sets the stack's gate instead of a diode,
       so that the stack needs no feed cascode.
     - Covered after extraction. The rows iq_cross and iq_share_cross of
       signoff/ppaz.toml run the half's quiescent current bench at -40, 27
       and 125 C and 1.62, 1.8 and 1.98 V at every corner. The quiescent
       current stays within -20.3 and +23.7 % of its design value and each
       floating device carries 38.9 % or more (ppaz_half datasheet, section
       8). The local loop's phase margin of 55.3 to 68.9 degrees comes from a
       study outside CI (unbuilt:bench_stack_loop).
   * - U2
     - The auxiliary pair of L = 2 um needs about 1.24 V of source-gate
       voltage at ss, -40 C, so at 1.62 V its tail runs out of room before
       the hold node reaches the top of its swing. The built half nulled
       30 mV at ss, -40 C, 1.62 V and 34 mV at tt, -40 C, 1.62 V.
     - high
     - The auxiliary pair takes a lower source-gate voltage with its gm held
       in the sizing's band, so that the null range of 40 mV holds at every
       crossing.
     - Covered after extraction. The auxiliary pair takes L = 0.5 um with a
       degeneration resistor between its sources (ppaz_half datasheet,
       section 4), and the row null_range_cross reads 42 mV or more at the
       twelve crossings, least at ss, -40 C. The gm ratio at 125 C with the
       resistor's coefficient restored is not run (unbuilt:crossings_study).
   * - U3
     - Lowering the typical supply total to meet the supply row at the
       fast-hot crossing starves the slow-cold one. With the resistor's
       coefficient restored, the unit current at ss, -40 C, 1.62 V with high
       passives was about 0.6 of typical, and each main device gave 48 to
       50 uS against the 52 uS that the unity-gain frequency needs there.
     - medium
     - The reference's current is flattened over temperature by a CTAT share
       beside the PTAT current over R, and the main pair keeps its typical
       current.
     - Covered by a study outside CI and by a row. bias_ref's core takes a
       CTAT share through xcore_ctat. With the coefficient restored its unit
       current is 1.51 times typical at ff, 125 C, 1.98 V with low passives
       and 0.75 times at ss, -40 C, 1.62 V with high passives. `make
       study-supply-ends` gives 59.4 uS in the main devices at the slow-cold
       end and forecasts 111.4 uA of supply at the fast-hot end (ppaz_half
       datasheet, section 13). The row iref_window of signoff/bias.toml holds
       the unit current within 0.61 to 1.9 uA at the twelve crossings after
       extraction. On ppaz_amp's schematic the rows idd_cross and
       ugf_a_cross hold at the twelve crossings, 86.90 uA at most and
       1.306 MHz at least, and with the coefficient restored the supply
       current reads 112.39 uA at the fast-hot end and the unity-gain
       frequency 1.293 MHz at the slow-cold end.
   * - U4
     - S_out's bound of 1 kohm is loose where the loop is fastest. At ff,
       125 C with low passives the gain-bandwidth product is about 3.6 MHz,
       where 1 kohm with 10 pF costs about 13 degrees of phase margin.
     - low
     - S_out's on-resistance at 125 C and 1.62 V is stated in the half's
       datasheet, and the phase-margin crossing rows decide its size.
     - Partly covered. The half's datasheet gives S_out's on-resistance at
       125 C and 1.62 V, 336 and 238 ohm at ss and ff with the output at
       0.3 V and 1110 and 810 ohm at 1.32 V. The row half_pm_cross reads 77.5
       degrees or more at the twelve crossings after extraction. On ppaz_amp's
       schematic the rows pm_a_cross and pm_b_cross read 77.0 degrees or
       more at the twelve crossings, least at ff, -40 C, 1.62 V.
   * - U5
     - A shorter core pfet starts the reference in the cold but spreads its
       current. In a reviewed core the current rose 28 % from 1.62 to 1.98 V
       with L = 0.15 um, 12 % with L = 0.25 um and 3.5 % with L = 4 um.
     - medium
     - Core pfets of L = 0.25 to 0.5 um, and start-up and unit-current rows
       at both temperatures and both supplies at every corner.
     - Covered after extraction. The core pfets take L = 0.25 um as
       self-cascodes. The rows startup_cross, startup_fast_cross,
       startup_slow_cross and iref_window of signoff/bias.toml hold at the
       twelve crossings, the copies settling within 16.3 us and carrying
       0.849 to 1.191 uA. From 1.6 to 2.0 V the current rises 5.0 to 6.1 %/V
       (iref_line, a stretch row, listed as unbuilt:bias_ref). The ratio of
       the fast-hot to the slow-cold end is 1.30 without the coefficient and
       2.02 with it.
