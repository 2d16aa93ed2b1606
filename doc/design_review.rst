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
     - Open. The sizing code and the loop bench are not built
       (unbuilt:sizing, unbuilt:bench_loop).
   * - R2
     - The class-AB loop at L = 0.15 um ran away by drain-induced barrier
       lowering, and the supply current broke its limit at ff_cold.
     - Operating point of ppaz_half's output stage at the three corners and at
       1.62 and 1.98 V, holding the quiescent current within 30 %, and the
       supply bench at ff_cold.
     - Open. ppaz_half is not built (unbuilt:ppaz_half).
   * - R3
     - The auxiliary tail was too small to cancel the offset it must null.
     - DC sweep of the nulling loop with 25 mV either way at the main input,
       and the injection bench at 20 mV as a characterisation case.
     - Open. ppaz_half and the injection bench are not built.
   * - R4
     - Hold droop was budgeted at femtoamperes where the hold node's junctions
       leak tens of picoamperes at 125 C.
     - A 50 us droop bench on ppaz_azswitch at ss_hot and at ff 125 C 1.62 V,
       and the offset bench's drift print.
     - Open. ppaz_azswitch is not built (unbuilt:ppaz_azswitch).
   * - R5
     - The injection bench found its device by name, which extraction
       renumbers and splits.
     - Cases with an extracted-style netlist in tests/cases/, and the injection
       bench at tt.
     - Open. The injection bench is not built (unbuilt:bench_inject).
   * - R6
     - CI could not end within 60 minutes on two cores.
     - A timed `signoff run -j 2` of ppaz.toml with its faults.
     - Open. The amplifier's benches are not built. The primitives' run is
       timed in the closing note of each issue.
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
     - Open. The loop bench is not built (unbuilt:bench_loop).
   * - S2
     - At a phase change the half that nulled joins OUT with its 7 pF Miller
       capacitor charged to the nulling level. With the half at 0.15 V and OUT
       at 0.3 V, charge sharing with the 10 pF load steps OUT by
       0.15 V x 7 / 17, about 62 mV, against the 10 mV glitch row.
     - While a half nulls, its signal-phase compensation capacitor leaves the
       half's inner node and keeps its other plate on OUT, so that it holds
       its charge, and nulling has a compensation capacitor of its own.
     - Open. ppaz_half is not built (unbuilt:ppaz_half).
