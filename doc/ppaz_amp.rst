.. ==============================================================================
.. ppaz_amp.rst               Datasheet of the ping-pong autozero amplifier
.. ==============================================================================

========
ppaz_amp
========

1 Function
==========

ppaz_amp is a 1.8 V operational amplifier whose offset is cancelled by ping-pong
autozeroing (Design of a Low-power Precision Op Amp with Ping-pong Autozero
Architecture, chapter 2). Two identical halves take turns. While CLK is high,
half A drives OUT and half B nulls its own offset onto its hold capacitor.
While CLK is low, the roles swap. The amplifier draws its bias from its own
reference and its switch phases from its own clock generator, so that it
needs only the supply, the inputs and the clock.

The ports are listed in the table below.

========= ========= ======================================================
Port      Direction Description
========= ========= ======================================================
VDD       supply    1.62 to 1.98 V
VSS       supply    ground and substrate
INP       input     non-inverting input
INN       input     inverting input
OUT       output    amplifier output, 10 pF load
CLK       input     ping-pong clock, 10 kHz, 50 % duty, VSS to VDD
========= ========= ======================================================

Every row holds at an input common mode of 0.3 V, the corners' vcm, with
OUT at the same level except in the gain reading of section 3. The plan puts
the upper end of the input range at VDD less the main pair's source-gate
voltage and the tail's saturation voltage, about 0.39 V at ss, -40 C and
1.62 V (Architecture, section 4.2). No bench holds the rows at any other
input level, so no wider range is given, and none that reaches VSS.

2 Blocks
========

The schematic, blocks/ppaz/ppaz_amp.sch, places only block symbols, which
`bluprim symbols` writes from each block's own schematic. xschem netlists
each block's schematic as the subcircuit that its instances call, and
`bluprim expand` turns their primitives into kit devices, so the expanded
netlist carries every device through the blocks' own subcircuits. Its
instances are given in the table below.

=========== ============= ===========================================
Instance    Block         Role
=========== ============= ===========================================
xhalf_a     ppaz_half     half A, amplifies on PHI_A
xhalf_b     ppaz_half     half B, amplifies on PHI_B
xsample_a   ppaz_azswitch half A's sampling switch and hold capacitor
xsample_b   ppaz_azswitch half B's sampling switch and hold capacitor
xclock      ppaz_clock    phases and early phases from CLK
xbias       bias_ref      unit current, cascode gates and VREF
=========== ============= ===========================================

Each half's phases and nets are given in the table below. The nets named
here are the ones that benches probe, and they keep their names in the
expanded netlist.

====== ========== ========= ============= ========== ==========
Half   Amplifies  Nulls     Samples until HALF_OUT   HOLD
====== ========== ========= ============= ========== ==========
A      PHI_A      PHI_B     PHI_B_E falls HALF_OUT_A HOLD_A
B      PHI_B      PHI_A     PHI_A_E falls HALF_OUT_B HOLD_B
====== ========== ========= ============= ========== ==========

Each hold net reaches only its own sampling cell and its own half's
auxiliary gate. Both halves share OUT, the inputs, VREF and the four bias
lines VPT, VPC, VNC and VNT. tests/test_amp_schematic.py holds this wiring.

3 Benches
=========

Every bench biases the amplifier from its own bias_ref and clocks it from
its own ppaz_clock. The transient benches start from 0 V with every node at
0 V and the supply ramped over 10 us, so that the reference starts as in
use and no operating point is found by Newton's method from a zero guess.

The loop bench, benches/ppaz/amp_loop.py, gives two kinds of figure. The
unity-gain frequency and the phase margin come from an AC run with the
clock held in each half's phase and a series probe of 1 V AC between OUT
and INN. The amplifying half's hold net floats from 1 Hz up through 1e12 H,
at the DC level of the other half's hold net, which nulls meanwhile with the
same inputs. The AC run starts from the node voltages of a 40 us start-up
run, through .nodeset, and every node of its operating point must lie
within the supply. The gain comes from a transient with the clock running,
in the inverting configuration with INP at vcm. OUT is held at vcm less
0.1 V and then at vcm plus 0.3 V, and each half's 1/A is the change of
v(INN) - v(INP) over the change of v(OUT), each taken as the mean over 40 to
95 % of that half's phase. A half is read once it has amplified at a level
and nulled since.

The supply bench, benches/ppaz/supply.sp, runs the amplifier in unity gain
at vcm with the clock running and averages the supply current over the two
clock periods after the first half period. The glitch bench,
benches/ppaz/glitch.sp, reads the larger deviation of OUT from its level
just before each phase change over the following 5 us, once each half has
amplified in a normal phase. Both benches leave their figure unprinted
unless OUT sits within 10 mV of vcm, since an amplifier that never started
would pass their rows.

Each bench's method was checked on a behavioural stand-in of known gain,
poles and current (tests/test_amp_benches.py).

4 Results
=========

The figures below come from `signoff sim signoff/ppaz.toml loop loop_held
supply glitch -j 6` on the amplifier's schematic, which carries no wiring
between the blocks, with ngspice's Sparse 1.3 solver. The configuration has
since selected KLU. A run of the loop, supply and glitch benches at tt and
ss_hot with it read every figure of the table below within its last printed
digit. At ss_hot its supply and glitch benches took the 3 us ramp (section 7),
and the glitch steps there read -5.49 and 5.16 mV. CI's run with KLU read half
A's step at ff_cold as 13.23 mV. Each half's figures are given per corner in
the table below. The limits are 80 dB of gain, 1 MHz, 55 degrees and 150 uA of
supply current.

========== ========== ========== ========== ========== ========== ========== ==========
Corner     Gain A     Gain B     UGF A      UGF B      PM A       PM B       Supply
           (dB)       (dB)       (MHz)      (MHz)      (deg)      (deg)      (uA)
========== ========== ========== ========== ========== ========== ========== ==========
tt         109.42     109.45     1.930      1.948      92.8       93.0       64.02
ss_hot     95.90      95.93      1.306      1.306      101.6      101.6      53.33
ff_cold    113.38     113.46     3.079      3.077      85.4       85.4       77.81
========== ========== ========== ========== ========== ========== ========== ==========

These are the schematic's figures, and its sampling cells carry no wiring
coupling. After extraction the hold-coupling ceiling of 90.8 to 92.4 dB
(ppaz_half datasheet, section 11) bounds each half's gain. On the schematic
the gain is least at ss_hot, where the half's own loop bench read 95.2 dB
after extraction with its hold node on a bench capacitor. The clocked
reading counts only the coupling that the schematic holds, that of the
devices themselves, between each half's output and its floating hold node
as it moves from the nulling level to OUT. The input difference at OUT =
vcm less 0.1 V is 0.24 uV at tt, 1.71 uV at ss_hot and -0.70 to -0.96 uV at
ff_cold, the systematic offset of the schematic without mismatch.

The glitch row, a stretch row of +-10 mV, is missed. The step of OUT when half
A takes over is 12.99 mV at tt, -6.35 mV at ss_hot and 12.78 mV at ff_cold,
and when half B takes over 6.10, 5.18 and 7.81 mV. These are the schematic's
figures. With ppaz_half extracted the step is several times larger, from the
half's extracted parasitics and not from the non-overlap gap of the clock.
The phase-change study of the half alone also ran on the schematic, with its
input switches driven from ideal phases (ppaz_half datasheet, section 12).
The mend stays open (unbuilt:glitch).

5 Crossings
===========

The supply current, unity-gain frequencies and phase margins are kept again
as crossing rows at -40 and 125 C and 1.62 and 1.98 V, at each corner's
process and passives (Architecture, section 5.2). Their figures, from the
run of section 4, are given in the table below, each pair half A first.

========== ====== ====== ========== ============ ============
Corner     Temp   VDD    Supply     UGF (MHz)    PM (deg)
           (C)    (V)    (uA)
========== ====== ====== ========== ============ ============
tt         -40    1.62   57.29      1.856, 1.854 81.7, 81.7
tt         -40    1.98   64.86      2.465, 2.464 88.9, 88.9
tt         125    1.62   62.68      1.624, 1.624 96.6, 96.6
tt         125    1.98   69.58      2.190, 2.190 95.5, 95.5
ss_hot     -40    1.62   49.80      1.549, 1.549 88.5, 88.5
ss_hot     -40    1.98   56.19      1.963, 1.963 93.2, 93.2
ss_hot     125    1.62   53.33      1.306, 1.306 101.5, 101.5
ss_hot     125    1.98   58.68      1.856, 1.856 100.1, 100.1
ff_cold    -40    1.62   68.15      2.327, 2.327 77.0, 77.0
ff_cold    -40    1.98   77.81      3.079, 3.077 85.4, 85.4
ff_cold    125    1.62   76.81      2.036, 2.036 92.2, 92.2
ff_cold    125    1.98   86.90      2.621, 2.621 92.4, 92.4
========== ====== ====== ========== ============ ============

Every crossing row is met. The unity-gain frequency is least at ss, 125 C,
1.62 V, where the reference's current without its coefficient is least, and
the phase margin at ff, -40 C, 1.62 V, where the loop is fastest at the
least supply.

6 Temperature coefficient
=========================

ngspice drops the temperature coefficient of the kit's xhigh_po body, which
sets the reference's unit current and the halves' degeneration. `make
study-amp-tc` runs the supply bench at 125 C and the loop bench at -40 C at
the three corners' processes, passives and supplies, on the amplifier's
schematic as built and on a copy whose 23 bodies are scaled in length by the
coefficient (Design review, section 3, item T2), 0.780 at 125 C and 1.172 at
-40 C. The supply bench's crossing row adds 1.62 and 1.98 V at 125 C. The
study ran with Sparse 1.3, before the configuration selected KLU. The
figures of build/reports/amp_tc.txt are given in the table below, each pair
without the coefficient first.

========== ====== ====== ================ ============== ============ ==============
Corner     Temp   VDD    Supply (uA)      UGF A (MHz)    PM A (deg)   Gain A (dB)
           (C)    (V)
========== ====== ====== ================ ============== ============ ==============
tt         125    1.62   62.68, 81.83
tt         125    1.80   66.03, 86.06
tt         125    1.98   69.58, 90.44
ss_hot     125    1.62   53.33, 69.66
ss_hot     125    1.98   58.68, 76.36
ff_cold    125    1.62   76.81, 100.02
ff_cold    125    1.98   86.90, 112.39
tt         -40    1.80                    2.103, 1.799   85.1, 84.9   114.33, 114.46
ss_hot     -40    1.62                    1.549, 1.293   88.5, 87.0   113.28, 113.39
ff_cold    -40    1.98                    3.079, 2.666   85.4, 85.2   113.38, 113.54
========== ====== ====== ================ ============== ============ ==============

Half B reads within 0.002 MHz, 0.02 degrees and 0.30 dB of half A at every
point. Every row holds with the coefficient restored. The supply current
at ff, 125 C, 1.98 V with low passives, 112.39 uA, lies within 1 % of the
111.4 uA that the supply study of the two ends forecast from the branch
currents of the reference and the half (ppaz_half datasheet, section 13),
and the unity-gain frequency at ss, -40 C, 1.62 V with high passives is
1.293 MHz.

7 Start-up and the body model
=============================

The kit's xhigh_po body is a resistor whose value falls with the voltage
across it and turns negative above about 18 V per um of body length at the
0.35 um width of every body here. A body
held there is a solution of the model that no circuit reaches, and ngspice
can land on it both in Newton's method from a zero guess and in a start-up
transient. Runs of this amplifier met it three ways. Newton's method with
gmin stepping held a half's degeneration body at -57 V at ss_hot. A start-up
with a 1 us supply ramp held VNC at -2220 V at ff, 125 C, 1.98 V with the
coefficient restored, and one with a 10 us ramp held VREF at -2033 V at
ff, -40 C, 1.62 V in the held loop bench's start-up for half B.

Each bench therefore checks its start. The supply and glitch decks and the
loop bench's clocked run check that the five bias lines end within the
supply, and the held loop bench's start-up and operating point check every
node. A start-up that fails the check is done again with a ramp of 3 us and
then of 30 us, and a run that fails all three prints no figure. In the run
of section 4, two of the 30 held start-ups took the 3 us ramp, and every
other start took the first.

8 Planted fault
===============

tests/faults/cc_quarter.patch cuts each half's Cc from 36 MiM units to 9,
a quarter, on a copy of the project, and signoff/ppaz.toml expects it to
fail the row pm_a. `signoff run signoff/ppaz.toml --only faults -j 4`
judged it on the amplifier's schematic and found it caught. The loop bench
read a phase margin of 35.7, 40.5 and 31.7 degrees for half A at tt, ss_hot
and ff_cold against 55, with unity-gain frequencies of 4.18, 2.93 and 6.24
MHz.

9 Open items
============

The amplifier has no layout yet, so its rows are held on the schematic
only (unbuilt:ppaz_amp). The offset and injection benches are not built.
The glitch row misses its stretch limit (section 4, unbuilt:glitch).
