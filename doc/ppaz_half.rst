.. ==============================================================================
.. ppaz_half.rst              Datasheet of one amplifier half
.. ==============================================================================

=========
ppaz_half
=========

1 Function
==========

ppaz_half is one of the two identical halves of ppaz_amp. While PHI_AMP is
high the half amplifies. INP reaches the main pair through S_in, HALF_OUT
drives OUT through S_out, and the Miller capacitor Cc compensates the loop
from OUT to the output stage's inner node. While PHI_NULL is high the half
nulls. S_null joins the main pair's two gates on INN, HALF_OUT feeds the
sampling path ppaz_azswitch, and the auxiliary pair drives the half's output
until the hold node cancels the main pair's offset (Design of a Low-power
Precision Op Amp with Ping-pong Autozero Architecture, sections 2.3 and 3.1
to 3.3).

The ports are listed in the table below.

============ ========= ======================================================
Port         Direction Description
============ ========= ======================================================
INP          input     non-inverting input, to the main pair while amplifying
INN          input     inverting input, on both main gates while nulling
OUT          output    amplifier output, shared with the other half
HALF_OUT     output    output stage node, to ppaz_azswitch's IN
HOLD         input     hold node from ppaz_azswitch, the auxiliary gate
VREF         input     reference gate of the auxiliary pair, 0.25 V
PHI_AMP      input     amplify phase, logic level
PHIB_AMP     input     complement of PHI_AMP
PHI_NULL     input     null phase, logic level
PHIB_NULL    input     complement of PHI_NULL
VPT          input     gate of the pfet tails and sources
VPC          input     gate of the pfet cascodes
VNC          input     gate of the nfet cascodes
VNT          input     gate of the nfet sinks
VDD          supply    1.62 to 1.98 V
VSS          supply    ground and substrate
============ ========= ======================================================

2 Circuit
=========

The schematic, blocks/ppaz/ppaz_half.sch, holds only bluprim symbols. Its
parts are given in the table below. Every device is the kit's 1.8 V nfet or
pfet, and both capacitors are MiM arrays with a ring of 28 dummy units.

======================== ==================== ==================================
Part                     Instances            Size
======================== ==================== ==================================
main pair                xmain                bp_diffpair_p, 4 fingers a side of
                                              W 5 um, L 0.5 um
main tail                xtail_main           bp_pfet, 8 fingers of
                                              W 2 um, L 1 um
auxiliary pair           xaux                 bp_diffpair_p, 2 fingers a side of
                                              W 1 um, L 2 um
auxiliary tail           xtail_aux            bp_pfet, 4 fingers of
                                              W 2 um, L 1 um
folding sinks            xsink                bp_diffpair_n, 8 fingers a side of
                                              W 1 um, L 2 um
nfet cascodes            xcascode_a, _b       bp_nfet, 2 fingers of
                                              W 1 um, L 2 um
pfet mirror              xtop                 bp_diffpair_p, 2 fingers a side of
                                              W 2 um, L 1 um
pfet cascodes            xtop_cascode_a, _b   bp_pfet, 2 fingers of
                                              W 2 um, L 1 um
floating pair            xfloat_n             bp_nfet, W 2 um, L 0.5 um
                         xfloat_p             bp_pfet, W 2 um, L 0.15 um
nfet stack               xstack_n_low, _high  bp_nfet, 2 fingers of W 2 um,
                                              L 0.5 um
                         xstack_n_feed,       bp_pfet, 2 fingers of
                         _feed_cascode        W 2 um, L 1 um
pfet stack               xstack_p_high, _low, bp_pfet, 2 fingers of W 2 um,
                         xreplica             L 0.15 um
                         xstack_p_feed,       bp_nfet, 2 fingers of
                         _feed_cascode        W 1 um, L 2 um
output pfet              xout_p, xout_cascode bp_pfet, 12 fingers of W 2 um,
                                              L 0.15 um
output nfet              xout_n               bp_nfet, 12 fingers of W 2 um,
                                              L 0.5 um
Cc                       xcc                  bp_mimcap, 36 units of 9.715 um
Cc_null                  xcc_null             bp_mimcap, 36 units of 4.59 um
S_in, S_null,            xs_in, xs_null,      bp_tgate, W 1 um, L 0.15 um
S_cc, S_ccn              xs_cc, xs_ccn
S_out                    xs_out               bp_tgate, 6 fingers of W 1 um,
                                              L 0.15 um
======================== ==================== ==================================

The main and auxiliary pairs share the folding nodes FOLD_A and FOLD_B of a
folded cascode, whose pfet mirror turns the two sides into one drive. The
floating pair splits that drive between GATE_P and GATE_N, the gates of the
class-AB output stage. The two stacks set the floating pair's gates, so that
the output devices carry the quiescent current when no signal flows. Each
stack is fed from a bias unit with a cascode on the other bias line, so that
its current follows the supply less. In the pfet stack, xreplica holds the
lower device's drain at the level of the floating pfet's drain, and the
output pfet has a cascode on the stack's gate line.

Cc runs from OUT to GATE_N through S_cc, and Cc_null runs from GATE_N to
HALF_OUT through S_ccn. The table below gives the phase on which each switch
closes.

======== ========== ====================================================
Switch   Closed on  Path
======== ========== ====================================================
S_in     PHI_AMP    INP to the main pair's first gate
S_null   PHI_NULL   INN to the main pair's first gate
S_out    PHI_AMP    HALF_OUT to OUT
S_cc     PHIB_NULL  Cc's inner plate to GATE_N
S_ccn    PHIB_AMP   Cc_null's outer plate to HALF_OUT
======== ========== ====================================================

S_cc and S_ccn close on the complements, so that each stays closed through
the non-overlap gaps, and GATE_N is never left without a compensation
capacitor. While the half nulls, Cc keeps its inner plate floating and its
outer plate on OUT, so that it holds its charge until the half returns.

3 Sizing
========

bluprim.sizing_half reads gm, saturation voltages and MiM units from kit
operating points at the three corners, and `make reports` writes its report
to build/reports/sizing_half.txt. A test fails when the schematic differs
from the sizing, or when the sizing's main gm differs by more than 5 % from
the gm at the half's own operating point.

The main pair is sized for a unity-gain frequency of 1.1 MHz or more at the
slowest corner with Cc at 7 pF. The auxiliary pair has between a quarter and
a fifth of the main gm, and its tail steers nine tenths of its current at a
main offset past the specified null range. The cascode gates lie 0.3 V past
the gates of the devices they stack on. The sizing's figures are given in
the table below.

========== ========= ========= ======= ======== ======= ========= =========
Corner     gm main   gm aux    Ratio   GBW      Range   Iq        Least
           (uS)      (uS)              (MHz)    (mV)    (uA)      share (%)
========== ========= ========= ======= ======== ======= ========= =========
tt         67.26     15.53     4.33    1.529    57.5    13.45     40
ss_hot     55.50     13.01     4.27    1.110    69.4    12.73     44
ff_cold    84.02     18.31     4.59    2.188    46.0    17.02     30
========== ========= ========= ======= ======== ======= ========= =========

Cc is 7.007 pF and Cc_null 1.618 pF at the typical corner. The quiescent
current's design value is the typical corner's, and the half_iq bench
compares with it.

4 Bias
======

bias_ref is not built yet. The benches bias the half from a stand-in of
1 uA unit sources, each the input of a low-voltage cascode mirror, with VPC
0.3 V below VPT, VNC 0.3 V above VNT and VREF at 0.25 V. The stand-in holds
an ideal current and two controlled sources, so the half's rows are not yet
signed off on a reference of transistors.

5 Results
=========

The figures below come from `signoff sim signoff/ppaz.toml BENCH` of the
half_loop, half_iq, half_null and half_coupling benches, once with
`--schematic` on the schematic netlist and once on the netlist that Magic
extracted from the layout, on the sources of the commit that closed issue 10.

The loop bench opens each loop at a gate with a series probe. While
amplifying, the hold node floats from 1 Hz up on a 7.5 pF bench capacitor.
While nulling, the loop runs through ppaz_azswitch. The null bench sweeps the
main input's offset both ways in 2 mV steps. The null range is the lesser of
the two offsets, one each way, up to which every residual stays within
100 uV. The figures are given in the table below, each pair on the
schematic first and after extraction second.

========== ============== ============== ============= ============= =========
Corner     Gain (dB)      UGF (MHz)      PM (deg)      Null PM (deg) Null
                                                                     range
                                                                     (mV)
========== ============== ============== ============= ============= =========
tt         102.33, 101.89 1.804, 1.736   112.6, 110.4  81.4, 79.4    50, 50
ss_hot     98.44, 98.11   1.485, 1.445   122.1, 119.7  80.7, 78.9    52, 52
ff_cold    104.76, 104.33 2.493, 2.380   107.8, 105.5  82.2, 80.0    46, 46
========== ============== ============== ============= ============= =========

The limits are 86 dB of gain, 1 MHz, 55 degrees for both loops and a null
range of 40 mV. The quiescent current bench reads the output stage's
current at each corner's process and temperature, at the three supplies.
Its figures are given in the table below as the error against 13.45 uA and
as the least share of the floating current in either floating device. The
extracted netlist gives the same figures to the printed digits, as a DC
operating point sees no wiring capacitance.

========== ========== ========== ========== ========== ========== ==========
Corner     Error at   Error at   Error at   Share at   Share at   Share at
           1.62 V (%) 1.8 V (%)  1.98 V (%) 1.62 V (%) 1.8 V (%)  1.98 V (%)
========== ========== ========== ========== ========== ========== ==========
tt         -8.7       0.1        5.7        41.2       40.8       40.3
ss_hot     -6.3       5.8        19.6       45.3       41.2       36.7
ff_cold    -29.7      15.2       27.0       48.9       31.9       30.1
========== ========== ========== ========== ========== ========== ==========

The error limit is 30 % either way and the share limit is 25 %. The error
is met with 0.3 % to spare at ff_cold and 1.62 V, where the stacks of two
cold devices and their cascoded feeds leave the least headroom. Without the
feed cascodes the same benches read +30.6 % at ss_hot and +32.6 % at
ff_cold at 1.98 V, and -25.2 % at ff_cold and 1.62 V.

6 Layout
========

blocks/ppaz/ppaz_half.py places every instance of the expanded netlist and
fails on an instance that it leaves out or that the netlist lacks. The
transistors stand in one column, with the auxiliary pair at the bottom edge
and the output stage and its switches at the top. Small devices share a
row in pairs, each against its own side. The two MiM arrays stand left of
the column, Cc at the top beside the output stage and Cc_null below it.
Every primitive keeps its own guard ring.

A channel of vertical met3 lines runs on each side of the column. Each
device's met2 tracks run straight out to their nets' lines, and each ring
reaches its net's line by a met1 stub. A net that both channels carry
crosses the column once on met4. The ports other than HOLD and HALF_OUT
end at the top of the right-hand channel, on the side that faces the other
half. HOLD and HALF_OUT run down to the bottom edge, which faces
ppaz_azswitch, HOLD at the inner end of the left-hand channel with a VSS
line beside it and HALF_OUT in the right-hand channel.

The bounding box is 20,368 um2. `make pictures` draws the layout from its
GDS to build/pictures/ppaz_half.png. DRC on both decks, LVS with ports and
sizes, and the layout check pass on the cell.

7 Hold coupling
===============

The gain ceiling that coupling from the output to the hold node sets is
C_hold / C_x x gm_main / gm_aux (Architecture, section 4.3). For 90 dB it
asks C_x of at most C_hold x ratio / 10^4.5. The least product falls at
ff_cold, with 8.00 pF on the extracted hold node and a gm ratio of 4.59,
and allows 1.161 fF. ppaz_azswitch takes 1.054 fF of it, which leaves
0.107 fF, and the row hold_coupling allows 0.10 fF.

The half_coupling bench sums the extracted capacitors from HALF_OUT and OUT
to HOLD, and reads 0 fF at the three corners. HOLD couples only to its own
pair, its tail node, VREF and the shield. The ceilings that the extracted
couplings allow are given in the table below, beside the amplifying loop's
gain after extraction.

========== ========== ========= ============ ============
Corner     Hold node  gm ratio  Ceiling (dB) Gain (dB)
           (pF)
========== ========== ========= ============ ============
tt         9.08       4.33      91.4         101.89
ss_hot     10.24      4.27      92.4         98.11
ff_cold    8.00       4.59      90.8         104.33
========== ========== ========= ============ ============

The loop bench holds the hold node on a bench capacitor without the
sampling cell's coupling, so its gain does not include the ceiling. The
amplifier's clocked gain bench will see both.

8 Phase change
==============

`make study-phase-step` runs the half alone in unity gain into 10 pF,
nulls it for 20 us at a level below OUT, and then changes phase. It
writes build/reports/phase_step.txt from the schematic. The arrangements
are the half as built (a), Cc_null left on HALF_OUT in both phases (b), and
one Cc from GATE_N to HALF_OUT without either switch (c). The largest step
of OUT from the phase change to 5 us after PHI_AMP rises is given in the
table below, for a nulling level 150 mV below OUT.

========== ============ ============ ============
Corner     a (mV)       b (mV)       c (mV)
========== ============ ============ ============
tt         1.41         -25.95       -91.27
ss_hot     1.06         -33.26       -84.87
ff_cold    2.11         -21.31       -99.08
========== ============ ============ ============

At 50 mV below OUT the built half steps by 1.90, 1.39 and 2.68 mV, the
largest of the study. Arrangements b and c lie within 0.83 to 1.60 times
the hand estimates of the design review, section 3, item T4 and section
2, item S2. The study runs the MiM capacitors at the kit's typical
capacitance at every corner, and the glitch row of ppaz_amp waits for the
glitch bench.

9 Open items
============

bias_ref is not built, so every figure here rests on the bias stand-in. At
ss, -40 C and 1.62 V, a crossing outside the binding corners, the half's
quiescent current falls to 3.6 uA, the floating pfet carries 2.0 % of the
floating current and the phase margin falls to 19 degrees, since the pfet
stack then needs two source-gate voltages and a saturation voltage.
These figures come from the half_iq bench and the half_loop deck on the
extracted half, with the ss_hot corner's header set to -40 C, and they
stand in the crossing study's open item.
