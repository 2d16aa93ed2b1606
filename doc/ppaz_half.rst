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
parts are given in the table below. Every transistor is the kit's 1.8 V
nfet or pfet, every capacitor is a MiM array with a ring of 28 dummy units,
and the degeneration resistor is xhigh_po.

======================== ====================== ================================
Part                     Instances              Size
======================== ====================== ================================
main pair                xmain                  bp_diffpair_p, 4 fingers a side
                                                of W 5 um, L 0.5 um
main tail                xtail_main             bp_pfet, 8 fingers of W 2 um,
                                                L 1 um
auxiliary pair           xaux_ref, xaux_hold    bp_pfet each, 2 fingers of
                                                W 1 um, L 0.5 um
auxiliary tails          xtail_aux,             bp_pfet each, 2 fingers of
                         xtail_aux_hold         W 2 um, L 1 um
degeneration             xdegen                 bp_res_xhigh_po, 0.35 um wide,
                                                body 6.7 um
folding sinks            xsink                  bp_diffpair_n, 8 fingers a side
                                                of W 1 um, L 2 um
nfet cascodes            xcascode_a, _b         bp_nfet, 2 fingers of W 1 um,
                                                L 2 um
pfet mirror              xtop                   bp_diffpair_p, 2 fingers a side
                                                of W 2 um, L 1 um
pfet cascodes            xtop_cascode_a, _b     bp_pfet, 2 fingers of W 2 um,
                                                L 1 um
pfet stack               xstack_p_high          bp_pfet, 40 fingers of W 4 um,
                                                L 0.25 um, diode
                         xstack_p_low           bp_pfet, 40 fingers of W 4 um,
                                                L 0.15 um
stack control            xreplica,              bp_nfet each, W 2 um,
                         xstack_sense           L 0.5 um
                         xstack_drive           bp_nfet, W 4 um, L 1 um
                         xstack_sense_load,     bp_pfet each, one bias unit of
                         xstack_drive_load      W 2 um, L 1 um
                         xstack_comp            bp_mimcap, 36 units of 4.02 um
nfet stack               xstack_n_low, _high    bp_nfet, 2 fingers of W 4 um,
                                                L 0.5 um, diodes
                         xstack_n_feed          bp_pfet, one bias unit
floating pair            xfloat_p               bp_pfet, 65 fingers of W 8 um,
                                                L 0.15 um
                         xfloat_n               bp_nfet, W 4 um, L 0.5 um
output pfet              xout_p                 bp_pfet, 50 fingers of W 8 um,
                                                L 0.25 um
                         xout_cascode           bp_pfet, 50 fingers of W 8 um,
                                                L 0.15 um
output nfet              xout_n                 bp_nfet, 32 fingers of W 4 um,
                                                L 0.5 um
Cc                       xcc                    bp_mimcap, 36 units of 9.715 um
Cc_null                  xcc_null               bp_mimcap, 36 units of 4.57 um
S_in, S_null,            xs_in, xs_null,        bp_tgate, W 1 um, L 0.15 um
S_cc, S_ccn              xs_cc, xs_ccn
S_out                    xs_out                 bp_tgate, 6 fingers of W 1 um,
                                                L 0.15 um
======================== ====================== ================================

The main and auxiliary pairs share the folding nodes FOLD_A and FOLD_B of a
folded cascode, whose pfet mirror turns the two sides into one drive. The
floating pair splits that drive between GATE_P and GATE_N, the gates of the
class-AB output stage. The two stacks set the floating pair's gates, so that
the output devices carry the quiescent current when no signal flows
(section 3).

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

3 Class-AB control
==================

Each side of the output stage holds its quiescent current in a translinear
loop. On the nfet side the output nfet and the floating nfet stand against
the two nfet diodes, all of one finger size, fed by one bias unit. On the
pfet side the output pfet and the floating pfet stand against the two stack
pfets, xstack_p_high and xstack_p_low. At L = 0.15 um drain-induced barrier
lowering makes a pfet's current depend strongly on its source-drain
voltage, so every device of the pfet loop sees the source-drain voltage of
its partner (Architecture, section 4.2).

xout_cascode, with its gate on STACK_P, holds the output pfet's drain near
STACK_P_MID, the drain of its partner xstack_p_high. The lower stack pfet
drains into the nfet diode xreplica, which copies the output nfet's gate
level, so that xstack_p_low sees the floating pfet's source-drain voltage
from GATE_P to GATE_N at every supply.

STACK_P is not a diode node. xstack_sense copies the lower stack pfet's
current out of xreplica and compares it at SENSE with one bias unit.
xstack_drive, against one more unit, sets STACK_P. The stack so carries
exactly one unit without a feed cascode, and STACK_P may fall to about
0.1 V at ss, -40 C and 1.62 V without starving it. xstack_comp is the Miller
capacitor of this two-stage local loop, from STACK_P to SENSE.

The output pfet and its stack partner take L = 0.25 um, so that GATE_P stays
low enough at 125 C for the folded cascode's top cascode to stay saturated.
With both at L = 0.15 um the output pfet's source-gate voltage fell to about
0.27 V at tt and 125 C, GATE_P rose past the top cascode's source, and the
half's gain fell at 125 C (attempt C3c, section 9).

The local loop was opened at the gate of xstack_p_low through 1e12 H, with
the quiescent current bench's deck on the schematic, outside CI. Its margins
are given in the table below.

================== ============ ============ ============
Crossing           Gain at      Crossing     Phase
                   10 Hz (dB)   (MHz)        margin (deg)
================== ============ ============ ============
tt, 27 C, 1.8 V    73.9         1.001        61.4
ss, -40 C, 1.62 V  43.2         0.762        68.9
ss, 125 C, 1.62 V  73.7         0.900        55.3
ff, -40 C, 1.98 V  73.8         1.292        61.2
ff, 125 C, 1.98 V  65.8         1.032        55.5
================== ============ ============ ============

The gain is least in the cold at 1.62 V, where STACK_P sits lowest. With a
drive device of W 1 um and L 2 um the right-half-plane zero of the Miller
capacitor lay near the crossing, and the margin fell to 35 degrees at ss,
125 C, 1.62 V. The wider drive raises its gm to move that zero out.

4 Auxiliary pair
================

The auxiliary pair's gm is about a fifth of the main pair's, which asks a
low gm/Id. A pfet pair of L = 2 um that gives it so needs a source-gate
voltage that leaves its tail out of saturation at 1.62 V in the cold, and
the null range fell to 30 mV at ss, -40 C, 1.62 V (Architecture, section
4.2). Short devices of L = 0.5 um alone give too much gm. With two fingers
of W 1 um a side the sizing refuses them, since the ratio of the two gm
falls to 2.8 at ff_cold.

The pair is therefore degenerated. Each device has a tail of half the
auxiliary current, and xdegen joins the two sources. Each side's gm is
degenerated by half the resistor, which brings the ratio back to that of
the former L = 2 um pair, while each device needs only the source-gate
voltage of a short device at a high gm/Id. Its source sits about 0.1 V
lower, which keeps both tails in saturation at ss, -40 C and 1.62 V.

The resistor is xhigh_po, whose temperature coefficient the kit's combined
models leave out (Kit notes, section 6). Its real value falls at 125 C and
rises at -40 C, which lowers the ratio in the heat and raises it in the
cold. The ratio at ff_cold, which sets the hold coupling's allowance
(section 11), rises with it.

5 Sizing
========

bluprim.sizing_half reads gm, saturation voltages, the degeneration
resistor and MiM units from kit operating points at the three corners, and
`make reports` writes its report to build/reports/sizing_half.txt. It then
runs the class-AB stage behind the chosen first stage, in unity gain at the
common mode, for the quiescent current's design value. A test fails when the
schematic differs from the sizing, when the sizing's main gm differs by more
than 5 % from the gm at the half's own operating point, or when the
quiescent current bench reads the schematic more than 0.2 % from the
design value.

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
tt         67.26     15.41     4.36    1.529    57.5    9.30      49
ss_hot     55.50     13.01     4.27    1.110    69.4    8.41      40
ff_cold    84.02     18.36     4.58    2.188    46.0    9.79      45
========== ========= ========= ======= ======== ======= ========= =========

The degeneration resistor reads 50.4 kohm at the typical corner. Cc is
7.007 pF, Cc_null 1.604 pF and the stack's Miller capacitor 1.252 pF at the
typical corner. The quiescent current's design value is the typical
corner's, and the half_iq bench compares with it.

S_out's on-resistance matters most where the loop is fastest, at 125 C, and
is highest at the least supply (Design review, fourth round, U4). The
sizing reads it at 125 C and 1.62 V, 0.3 V from either rail, as given in
the table below in ohm.

========== ========== ==========
Process    0.3 V      1.32 V
========== ========== ==========
ss         336        1110
ff         238        810
========== ========== ==========

At the common mode of the benches S_out stays far below 1 kohm. Near the
upper end of the output range at ss it passes that bound, where its pole
with the 10 pF load lies at 14 MHz. The phase margin rows, all read at the
common mode, keep S_out at its size.

6 Bias
======

bias_ref is not yet part of these benches. They bias the half from a
stand-in of 1 uA unit sources, each the input of a low-voltage cascode
mirror, with VPC 0.3 V below VPT, VNC 0.3 V above VNT and VREF at 0.25 V.
The stand-in holds an ideal current and two controlled sources, so the
half's rows are not yet signed off on a reference of transistors.

7 Results
=========

The figures below come from `signoff run signoff/ppaz.toml -j 3 --out
build/signoff/half-run` on the sources of this datasheet, on the netlist
that Magic extracted from the layout. The loop bench opens each loop at a
gate with a series probe. While amplifying, the hold node floats from 1 Hz
up on a 7.5 pF bench capacitor. While nulling, the loop runs through
ppaz_azswitch. The null bench sweeps the main input's offset both ways in
2 mV steps. The null range is the lesser of the two offsets, one each way,
up to which every residual stays within 100 uV. The figures at the signed
corners are given in the table below.

========== ========== ========== ========== ============= ==========
Corner     Gain (dB)  UGF (MHz)  PM (deg)   Null PM (deg) Null range
                                                          (mV)
========== ========== ========== ========== ============= ==========
tt         102.08     1.944      85.0       66.3          50
ss_hot     95.19      1.512      93.0       67.5          52
ff_cold    105.27     2.511      77.9       64.3          46
========== ========== ========== ========== ============= ==========

The limits are 86 dB of gain, 1 MHz, 55 degrees for both loops and a null
range of 40 mV. The quiescent current bench reads the output stage's
current against its design value (section 5) and the least share of the
floating current in either floating device. Its limits are 30 % either way
and a share of 25 %. A DC operating point sees no wiring capacitance, so the
extracted netlist reads the schematic's currents.

8 Crossings
===========

Each row of section 7 is kept again as a crossing row, which runs every
corner's process and passives at the specification's temperatures and
supplies (Architecture, section 5.2). The tables below give each crossing
before this design and after it. The figures before come from
`signoff sim signoff/ppaz.toml BENCH --corner CORNER --at temp=-40,27,125
--at vdd=1.62,1.8,1.98 --schematic` on the former half, whose class-AB stage
had fed stacks at L = 0.15 um and whose auxiliary pair had L = 2 um. The
figures after come from the sign-off run of section 7.

The quiescent current's error in percent is given in the table below, each
pair before first and after second.

========== ====== ============== ============== ==============
Corner     Temp   1.62 V         1.8 V          1.98 V
           (C)
========== ====== ============== ============== ==============
tt         -40    -62.6, -17.1   -7.7, -9.5     15.8, -3.5
tt         27     -8.7, -6.1     0.1, 0.0       5.7, 5.4
tt         125    6.4, -1.1      25.3, 3.8      47.8, 8.3
ss_hot     -40    -73.4, -20.3   -44.4, -12.5   4.6, -7.1
ss_hot     27     -23.5, -11.0   -3.0, -5.6     1.7, -1.1
ss_hot     125    -6.3, -9.6     5.8, -5.6      19.6, -2.0
ff_cold    -40    -29.7, -10.3   15.2, -2.0     27.0, 5.3
ff_cold    27     -3.7, 1.7      5.9, 9.0       29.5, 15.8
ff_cold    125    35.9, 10.9     70.2, 17.4     113.8, 23.7
========== ====== ============== ============== ==============

The least share of the floating current in percent is given in the table
below in the same way.

========== ====== ============== ============== ==============
Corner     Temp   1.62 V         1.8 V          1.98 V
           (C)
========== ====== ============== ============== ==============
tt         -40    13.2, 45.7     40.9, 47.4     33.1, 48.2
tt         27     41.2, 48.7     40.8, 49.3     40.3, 49.8
tt         125    39.5, 45.0     33.7, 44.8     28.1, 44.6
ss_hot     -40    2.0, 45.8      28.4, 48.3     36.8, 49.4
ss_hot     27     48.0, 49.3     41.5, 48.2     41.4, 47.4
ss_hot     125    45.3, 40.0     41.2, 39.4     36.7, 38.9
ff_cold    -40    48.9, 43.1     31.9, 44.1     30.1, 44.5
ff_cold    27     40.4, 45.3     39.0, 45.5     31.6, 45.5
ff_cold    125    29.3, 48.9     22.6, 48.7     17.0, 48.3
========== ====== ============== ============== ==============

The loops and the null range at -40 C and 125 C, each at 1.62 V and 1.98 V,
are given in the table below, each pair before first and after second.

========== ====== ====== ============ ============ ============ ============ ==========
Corner     Temp   VDD    Gain (dB)    UGF (MHz)    PM (deg)     Null PM      Null range
           (C)    (V)                                           (deg)        (mV)
========== ====== ====== ============ ============ ============ ============ ==========
tt         -40    1.62   104.9, 104.2 5.51, 2.34   127.8, 82.3  84.2, 63.4   34, 44
tt         -40    1.98   104.5, 104.4 2.33, 2.40   112.8, 80.6  82.5, 66.9   44, 44
tt         125    1.62   97.4, 93.2   1.52, 1.60   115.7, 88.1  80.8, 65.3   52, 54
tt         125    1.98   98.2, 94.2   1.51, 1.65   115.7, 88.1  83.9, 67.6   52, 54
ss_hot     -40    1.62   103.9, 103.2 20.59, 2.64  17.9, 86.6   88.3, 65.9   30, 42
ss_hot     -40    1.98   103.8, 103.4 2.19, 2.26   117.4, 85.0  82.6, 69.8   44, 42
ss_hot     125    1.62   98.4, 95.2   1.49, 1.51   122.1, 93.0  80.7, 67.5   52, 52
ss_hot     125    1.98   98.7, 96.0   1.37, 1.53   118.7, 92.8  83.5, 70.0   52, 52
ff_cold    -40    1.62   104.9, 105.0 2.52, 2.37   107.2, 77.5  78.3, 61.0   36, 46
ff_cold    -40    1.98   104.8, 105.3 2.49, 2.51   107.8, 77.9  82.2, 64.3   46, 46
ff_cold    125    1.62   92.5, 89.9   1.62, 1.71   110.9, 84.0  81.2, 63.0   52, 56
ff_cold    125    1.98   96.3, 91.1   1.67, 1.76   114.1, 84.7  85.0, 65.2   52, 56
========== ====== ====== ============ ============ ============ ============ ==========

Every crossing row is met. The gain is least at ff, 125 C and 1.62 V, the
null phase margin at ff, -40 C and 1.62 V, and the null range at ss, -40 C,
where the hold node reaches ground on the side on which it falls.

9 Design attempts
=================

The class-AB stage was found in a study outside CI, which placed each
candidate stage in the half and ran the quiescent current bench's deck at
every corner, -40, 27 and 125 C, 1.62, 1.8 and 1.98 V, on the bias
stand-in, and the loop bench at the crossings. The attempts are given in
the table below with the figure that ruled each out.

======= =============================================== ===================================
Attempt Change                                          Figure
======= =============================================== ===================================
A1      stacks at low density, pfet replica with its    Iq -51 to +279 %
        gate on VSS
B       nfet replica, a pfet mirror setting STACK_P     Iq -38 to +102 %, the mirror out
                                                        of saturation at ff, 125 C
C1      the mirror straight onto STACK_P                Iq -34 to +90 %, share 2.3 %
C3c     the local loop of section 3, every pfet of the  Iq within 20 %, share 31.9 % or
        loop at L = 0.15 um                             more, gain 58 to 85 dB at 125 C
V3..V7  output pfet and its stack partner at            V7 Iq -28.3 to +23.3 % of 7.31 uA,
        L = 0.25 um                                     share 29.1 % or more, null PM
                                                        56.1 degrees at ff, -40 C, 1.62 V
======= =============================================== ===================================

V7 had pfet fingers of W 4 um in the output and floating devices and 2 um
in the stack, and nfet fingers of 2 um. This design doubles every finger of
the loops and halves their counts, which shortens the column. It gives
-27.6 to +24.0 % of 9.04 uA and a share of 37.7 % or more with the former
auxiliary pair, from the quiescent current bench at the 27 points on the
schematic. With the degenerated auxiliary pair of section 4, both tails of
the first stage stay saturated in the cold, the floating current holds
better, and the spread narrows to the figures of section 8. The local
loop's drive device was then widened for its margin (section 3).

For the null range the short auxiliary devices alone were refused by the
sizing (section 4). With the degenerated pair the null range at ss, -40 C,
1.62 V rose from 30 mV to 42 mV, and no crossing stays out of reach.

10 Layout
=========

blocks/ppaz/ppaz_half.py places every instance of the expanded netlist and
fails on an instance that it leaves out or that the netlist lacks. The
transistors stand in one column, with the auxiliary devices at the bottom
edge, xaux_hold against the left-hand channel, and the output stage
and its switches at the top. The large devices of the class-AB stage take
a row each, and small devices share a row in pairs, each against its own
side. The three MiM arrays stand left of the column, Cc at the top beside
the output stage, Cc_null below it and the stack's Miller capacitor at the
bottom. Every primitive keeps its own guard ring.

A channel of vertical met3 lines runs on each side of the column. Each
device's met2 tracks run straight out to their nets' lines, and each ring
reaches its net's line by a met1 stub. A net that both channels carry
crosses the column once on met4. The ports other than HOLD and HALF_OUT
end at the top of the right-hand channel, on the side that faces the other
half. HOLD and HALF_OUT run down to the bottom edge, which faces
ppaz_azswitch, HOLD at the inner end of the left-hand channel with a VSS
line beside it and HALF_OUT in the right-hand channel.

The bounding box is 28,861 um2. `make pictures` draws the layout from its
GDS to build/pictures/ppaz_half.png. DRC on both decks, LVS with ports and
sizes, and the layout check pass on the cell.

11 Hold coupling
================

The gain ceiling that coupling from the output to the hold node sets is
C_hold / C_x x gm_main / gm_aux (Architecture, section 4.3). For 90 dB it
asks C_x of at most C_hold x ratio / 10^4.5. The least product falls at
ff_cold, with 8.00 pF on the extracted hold node and the gm ratio of
section 5, and allows 1.159 fF. ppaz_azswitch takes 1.054 fF of it, which
leaves 0.105 fF, and the row hold_coupling allows 0.10 fF.

The half_coupling bench sums the extracted capacitors from HALF_OUT and OUT
to HOLD, and reads 0 fF at the three corners. HOLD couples only to the
gate of xaux_hold, its source net, VREF and the shield. The ceilings that
the extracted couplings allow are given in the table below, beside the
amplifying loop's gain after extraction.

========== ========== ============ ============
Corner     Hold node  Ceiling (dB) Gain (dB)
           (pF)
========== ========== ============ ============
tt         9.08       91.5         102.08
ss_hot     10.24      92.4         95.19
ff_cold    8.00       90.8         105.27
========== ========== ============ ============

The loop bench holds the hold node on a bench capacitor without the
sampling cell's coupling, so its gain does not include the ceiling. The
amplifier's clocked gain bench will see both.

12 Phase change
===============

`make study-phase-step` runs the half alone in unity gain into 10 pF,
nulls it for 20 us at a level below OUT, and then changes phase. It
writes build/reports/phase_step.txt from the schematic. The arrangements
are the half as built (a), Cc_null left on HALF_OUT in both phases (b), and
one Cc from GATE_N to HALF_OUT without either switch (c). The largest step
of OUT from the phase change to 5 us after PHI_AMP rises is given in the
table below, for a nulling level 150 mV below OUT, from a run of the study
on this design.

========== ============ ============ ============
Corner     a (mV)       b (mV)       c (mV)
========== ============ ============ ============
tt         2.07         -26.25       -118.75
ss_hot     -2.40        -26.93       -111.93
ff_cold    2.92         -25.91       -123.14
========== ============ ============ ============

At 50 mV below OUT the half stepped by 1.86, 1.54 and 2.70 mV. Arrangements
b and c lie within 0.87 to 1.99 times the hand estimates of the design
review, section 3, item T4 and section 2, item S2. The study runs the MiM
capacitors at the kit's typical capacitance at every corner. The glitch row
of ppaz_amp is read by the amplifier's own glitch bench (ppaz_amp datasheet,
section 4).

13 Supply current over temperature
==================================

The reference's current is flattened over temperature by a CTAT share beside
its PTAT current over R (Architecture, section 4.3, the first of its two
ways, and bias_ref datasheet, section 2.1). The half keeps its typical
currents, so that its main pair keeps its gm at the slow-cold end, while the
whole amplifier draws less at the fast-hot end.

`make study-supply-ends` (benches/ppaz/supply_ends.py) biases the half from
bias_ref itself on their schematics, in unity gain at vcm with the hold node
at 0.25 V, and reads the nfet copy of the unit current, the output nfet's
current, the main devices' gm, and the supply currents of the half and of
the reference. Each end runs with the resistor's coefficient dropped, as in
the kit's combined models, and restored by the scaled-length method
(Architecture, section 4.5). Its figures are given in the table below.

========================= ============ ========= ======== ========= ========= =========
End                       Coefficient  Unit      Iq       Main gm   Half      Reference
                                       (uA)      (uA)     (uS)      (uA)      (uA)
========================= ============ ========= ======== ========= ========= =========
ff, 125 C, 1.98 V, low    dropped      1.150     15.51    67.1      38.92     7.09
ff, 125 C, 1.98 V, low    restored     1.511     19.84    86.1      50.58     9.26
ss, -40 C, 1.62 V, high   dropped      0.883     4.75     69.7      22.19     5.31
ss, -40 C, 1.62 V, high   restored     0.747     4.07     59.4      18.84     4.50
========================= ============ ========= ======== ========= ========= =========

At the slow-cold end with the coefficient the main devices give 59.4 uS,
above the 52 uS that the unity-gain frequency needs there (Design review,
section 4, item U3). The unit currents with the coefficient dropped agree
within 0.1 % with the start-up bench's after extraction at the same
crossings, 1.151 and 0.882 uA (bias_ref datasheet, section 4.2).

The amplifier's supply current at the fast-hot end is forecast from these
branch currents, two halves and the reference, with the clock generator at
its budget of 1 uA from the architecture's table (its own row reads at most
0.055 uA at the signed corners). With the coefficient that is 2 x 50.58 +
9.26 + 1 = 111.4 uA, against the 150 uA limit. The architecture's budget
of 78.5 uA at tt, scaled by the unit current's 1.51 times, gives 118.6 uA,
a second estimate of the same end. The amplifier's own supply row will
measure it.

14 Open items
=============

bias_ref is not yet in the half's benches, so every figure here but the
study of section 13 rests on the bias stand-in. Its VREF is 0.25 V at every
temperature, while the reference's own VREF moves with temperature by up to
10 mV (bias_ref datasheet, section 5), which moves the null range's two
sides. The degeneration resistor's temperature coefficient is outside the
kit's models, so the gm ratio at 125 C waits for a second run with its
length scaled (Kit notes, section 6). The local loop of section 3 has no
bench of its own in the sign-off. Every point of the null range's sweep now
needs gmin stepping, and one run of the half_null bench took 388 s of CPU
time at tt, -40 C and 1.62 V, against about 60 s for the former half.
