.. ==============================================================================
.. ppaz_clock.rst             Datasheet of the ping-pong clock
.. ==============================================================================

==========
ppaz_clock
==========

1 Function
==========

ppaz_clock turns the external 10 kHz clock on CLK into the two phases of
the ping-pong amplifier. PHI_A is high while CLK is high, so that half A
amplifies and half B nulls, and PHI_B is high while CLK is low. The two
phases are never high together. Each has a complement for the transmission
gates and an early version for the sampling switch of the half that nulls
in it, whose falling edge comes before any other switch of that half moves
(Design of a Low-power Precision Op Amp with Ping-pong Autozero
Architecture, section 3.6).

The ports are listed in the table below.

============ ========= ===================================================
Port         Direction Description
============ ========= ===================================================
CLK          input     ping-pong clock, 10 kHz, 50 % duty, VSS to VDD
PHI_A        output    phase A, PHI_AMP of half A and PHI_NULL of half B
PHIB_A       output    complement of PHI_A
PHI_A_E      output    early phase A, PHI_E of half B's sampling cell
PHI_B        output    phase B, PHI_AMP of half B and PHI_NULL of half A
PHIB_B       output    complement of PHI_B
PHI_B_E      output    early phase B, PHI_E of half A's sampling cell
VDD          supply    1.62 to 1.98 V
VSS          supply    ground and substrate
============ ========= ===================================================

2 Circuit
=========

The schematic, blocks/ppaz/ppaz_clock.sch, holds only bluprim gates. Each
phase has a NAND gate whose inputs are the clock, or its inverse for phase
B, and the other phase's complement. A chain of three slow inverters delays
the NAND's output, a small and a full-size inverter sharpen the chain's end
into the phase, and one more inverter gives the complement. The early
phase is taken after the first slow inverter and sharpened in the same
way. Its parts are given in the table below.

================== ================================= ======================
Part               Instances                         Size
================== ================================= ======================
clock inverter     xclock_inv                        bp_inv, W 1, L 0.15 um
NAND gates         xnand_a, xnand_b                  bp_nand2, W 1, L 0.15 um
slow inverters     xdelay_a1 to _a3, xdelay_b1 to    bp_inv, W 0.42, L 8 um
                   _b3
small inverters    xearly_a1, xearly_b1,             bp_inv, W 0.42,
                   xsharpen_a, xsharpen_b            L 0.15 um
output inverters   xearly_a2, xphase_a, xinvert_a,   bp_inv, W 1, L 0.15 um
                   xcomplement_a, and the same of b
================== ================================= ======================

A phase can rise only once the other phase's complement has risen, so the
gap between the phases is the delay of one NAND gate, three slow inverters
and the output inverters. The early phase falls two slow inverters ahead
of its phase. The slow inverters run on little current, and their slow
edges reach only the small inverters, whose crowbar current stays small.

3 Switch order
==============

The table below gives the order in which the switches of both halves move
at the falling edge of CLK, where half A leaves the signal path. At the
rising edge the order is the same with A and B exchanged.

====== ====================== ================================================
Step   Edge                   Switches
====== ====================== ================================================
1      PHI_A_E falls          S_az of half B opens
2      PHI_A falls, PHIB_A    half A: S_in and S_out open, S_ccn closes.
       rises                  half B: S_null opens, S_cc closes
3      PHI_B_E rises          S_az of half A closes
4      PHI_B rises, PHIB_B    half A: S_null closes, S_cc opens.
       falls                  half B: S_in and S_out close, S_ccn opens
====== ====================== ================================================

Half B's sampling switch thus opens first, and holds B's nulled level
before any switch of B moves. Half A's sampling switch closes only after A
has left OUT. Between steps 2 and 4 both halves are off OUT, and each
inner node keeps a compensation capacitor, since S_cc and S_ccn close on
the complements.

4 Layout
========

blocks/ppaz/ppaz_clock.py places every gate in one column in the order
the edges travel, with a routing channel of met3 lines on each side, as
the amplifier half does. Each gate keeps its own two rings, the p+ ring on
the left and the n+ ring on the right. Every port ends at the top of the
right-hand channel. The bounding box is 3,002 um2, and `make pictures`
draws the layout to build/pictures/ppaz_clock.png. DRC on both decks, LVS
with ports and sizes, and the layout check pass on the cell.

5 Results
=========

The clock bench, benches/ppaz/clock.sp, drives CLK with 1 ns edges at the
corner's fclk and loads the phases with two ppaz_half cells and two
ppaz_azswitch cells wired as in the amplifier, their bias off and their
signal nodes at vcm. A transmission gate conducts while either of its drives
is on, so the gap at each clock edge runs from the later of the ending phase
and its complement to the earlier of the starting phase and its complement.
A phase counts as off and on at 10 % of the swing, and a complement at 90 %.
The non-overlap is the lesser of the two gaps. The lead is the least time
from an early phase reaching 10 % to its phase or complement leaving. The
edge is the largest 10 to 90 % time of the six outputs. The supply current
is the clock's own, averaged over one period.

The figures below come from `signoff sim signoff/ppaz.toml clock`, once
with `--schematic` and once on the extracted netlists, each pair on the
schematic first.

========== ============== ============== ============== ==============
Corner     Non-overlap    Lead (ns)      Edge (ns)      Supply current
           (ns)                                         (uA)
========== ============== ============== ============== ==============
tt         73.4, 103.2    47.2, 65.6     0.51, 1.47     0.011, 0.022
ss_hot     116.8, 163.9   75.0, 104.4    0.74, 2.02     0.044, 0.055
ff_cold    43.0, 63.9     29.3, 40.6     0.39, 1.21     0.011, 0.024
========== ============== ============== ============== ==============

The limits are 20 ns of non-overlap, 10 ns of lead, 5 ns of edge and 1 uA
of supply current. The extracted wiring adds load to the slow inverters,
which lengthens both gaps.

6 Timing diagram
================

`make timing` runs the clock bench at tt on the extracted netlists and
draws its waveforms around both edges of CLK in the second period to
build/pictures/ppaz_clock_timing.svg, with each output's delay from the
clock edge at half its swing. The delays of that run are given in the
table below.

========== ================= =================
Output     After CLK rises   After CLK falls
           (ns)              (ns)
========== ================= =================
PHI_B_E    12.3              132.7
PHIB_B     78.7              184.6
PHI_B      78.4              185.0
PHI_A_E    132.4             12.7
PHIB_A     186.4             80.4
PHI_A      186.8             80.3
========== ================= =================

The order of section 3 holds at both edges. The thesis's timing diagram,
in its section 3.6, is a figure that the text conversion of the thesis
does not hold, so it cannot be set beside the measured one here. The
thesis's text gives a two-phase non-overlapping clock from an external
50 % clock, which the measured diagram shows, with the early phases added
by the plan.
