.. ==============================================================================
.. bias_ref.rst               Datasheet of the beta-multiplier reference
.. ==============================================================================

========
bias_ref
========

1 Function
==========

bias_ref gives the amplifier its unit current of 1 uA and the bias voltages
that carry it to both halves. A beta multiplier sets a current PTAT over an
xhigh_po resistance, and a second xhigh_po resistance takes a current from a
gate-source voltage, which falls with temperature. The mirror copies their
sum, so that the unit current holds nearly flat over temperature while the
cascode offsets and VREF, each the unit current across a resistor of the same
kind, keep the ratio of two resistances. A start-up branch pushes the loop
out of its zero-current state. Two low-voltage cascode branches and a
reference branch give the outputs (Design of a Low-power Precision Op Amp
with Ping-pong Autozero Architecture, sections 3.4 and 3.5).

The ports are listed in the table below.

====== ========= ==========================================================
Port   Direction Description
====== ========= ==========================================================
VPT    output    gate of the pfet units, W 2 um and L 1 um, at the unit current
VPC    output    gate of the pfet cascodes, about 0.3 V below VPT
VNC    output    gate of the nfet cascodes, about 0.3 V above VNT
VNT    output    gate of the nfet units, W 1 um and L 2 um, at the unit current
VREF   output    reference gate of the auxiliary pairs, about 0.25 V
VDD    supply    1.62 to 1.98 V
VSS    supply    ground and substrate
====== ========= ==========================================================

2 Circuit
=========

2.1 Core
--------

The core's pfets share the gate PG. xcore_p2 with its cascode is PG's diode
and carries the sum, and xcore_p1 copies it into the drain of xcore_n1. That
nfet is not a diode. The follower xcore_follower, gate on xcore_n1's drain A,
holds NG, the gate of both core nfets, where xcore_n1 sinks all that
xcore_p1 gives, and feeds xcore_ctat from PG. xcore_ctat thus carries NG's
gate-source voltage over its resistance, a CTAT share, and xcore_n2, of four
times xcore_n1's width with xcore_r under its source, carries the rest of
the sum. xcore_n1 carries the whole sum and xcore_n2 only its PTAT part, so
the ratio of their densities grows as the CTAT share grows in the cold, which
flattens the PTAT part as well.

A resistor from NG to VSS beside a diode-connected xcore_n1, the form first
proposed, runs the other way. The diode then loses the resistor's current,
and the PTAT part rises faster with temperature (section 6).

The core pfets have L 0.25 um so that the PG branch holds a pfet gate-source
voltage, NG and a margin at 1.62 V in the cold. Each is a self-cascode, a
device of 2 fingers at VDD under one of 20 fingers, both on PG, so that the
copies hold their ratio as the supply moves. The capacitor xcore_cap on A
makes that node the follower loop's dominant pole. In start-up runs of the
expanded schematic at the twelve crossings, a quarter of its area still
settled within 16 us, while an eighth had not settled after 120 us at ss,
125 C and 1.98 V.

2.2 Start-up and distribution
-----------------------------

While the loop rests at zero current, the stack of six long pfets lifts SU,
and xstart_kick pulls A up from VDD, which turns the follower and with it
the core on. Once NG rises, xstart_sense holds SU low and the kick turns off.

The distribution copies PG three times, each through a self-cascode. One
copy feeds the diode xsink_diode, which xsink_pc mirrors under xres_pc to
set VPC below VPT. One feeds xres_nc above the nfet unit and its cascode,
setting VNC above VNT. One feeds xres_ref to VSS, so that VREF is the unit
current across it. Each branch carries the unit current, and the reference
with its start-up branch carries six units in all.

2.3 Instances
-------------

The schematic, blocks/bias/bias_ref.sch, holds only bluprim symbols. Its
branches are given in the table below, every pfet of L 0.25 um with fingers
of W 5 um unless a size is given.

================ ================================ =================================
Branch           Instances                        Devices
================ ================================ =================================
core, pfets      xcore_p1, xcore_p2 and each one's 2 fingers by VDD under 20 fingers
                 _cascode
core, nfets      xcore_n1, xcore_n2               4 and 16 fingers of W 10 L 1 um
core, resistors  xcore_r, xcore_ctat              2 x 11.9 um and 8 x 13.38 um of
                                                  xhigh_po 0.35 um wide
core, follower   xcore_follower, xcore_cap        nfet W 2 L 1 um, nfet 2 fingers
                                                  of W 10 L 6 um
start-up         xstart_load1 to 6, xstart_sense, six pfets W 0.5 L 20 um in
                 xstart_kick                      series, nfet 2 fingers of W 10
                                                  L 1 um, nfet W 0.42 L 1 um
pfet cascode     xsource_diode and its _cascode,  self-cascode, nfets 2 fingers of
                 xsink_diode, xsink_pc, xres_pc,  W 4 L 2 um, 4 x 10 um of xhigh_po,
                 xpt_cascode, xpt_unit            pfets W 2 L 1 um
nfet cascode     xsource_nc and its _cascode,     self-cascode, 4 x 10 um of
                 xres_nc, xnt_cascode, xnt_unit   xhigh_po, nfets W 1 L 2 um
reference        xsource_ref and its _cascode,    self-cascode, 4 x 8.25 um of
                 xres_ref                         xhigh_po
================ ================================ =================================

3 Layout
========

blocks/bias/bias_ref.py places every instance in one column with a routing
channel on each side, as the amplifier's blocks do. A resistor's heads take
a via and a met2 stub out of their own sides, so each resistor has a row to
itself. The core sits at the top, the start-up stack in the middle and the
distribution below. `make pictures` draws it to build/pictures/bias_ref.png.

The sign-off run ``signoff run signoff/bias.toml -j 3 --out
build/signoff/ref-run`` passed DRC on both decks, LVS with ports and sizes,
and extraction. The layout check, ``bluprim check-layout
build/gds/bias_ref.gds build/spice/bias_ref.spice``, passed on 150 MOS
devices, 22 resistors and 33 closed rings. The bounding box is 11,790 um2,
over the stretch row's 10,000 um2.

4 Results
=========

4.1 Corners
-----------

The figures below come from that sign-off run, on the extracted netlist. The
start-up bench ramps the supply from 0 V and reads the settle time to 5 % of
bench copies of the units. The bias_op bench lets the reference come up from
0 V, holds the supply, and averages the last 10 us of the hold, with the
start-up branch's current spliced out of the netlist. Its unit current is the
nfet copy's with its drain at half the supply. The figures are given in the
table below.

=============================== ========== ========== ========== ==========
Figure                          tt         ss_hot     ff_cold    Limit
=============================== ========== ========== ========== ==========
settle, 10 us ramp (us)         12.50      13.57      11.41      100
settle, 1 us ramp (us)          5.00       6.18       3.88       100
settle after a 1 ms ramp (us)   0          0          0          100
unit current, nfet copy (uA)    1.000      0.848      1.189
start-up branch (uA)            0.103      0.062      0.177      0.2
VREF (V)                        0.2506     0.2438     0.2544     0.2 to 0.3
VPT less VPC (V)                0.2953     0.2901     0.2999     0.2 to 0.38
VNC less VNT (V)                0.2987     0.2913     0.3020     0.2 to 0.38
=============================== ========== ========== ========== ==========

After the 1 ms ramp both copies settle before the supply is fully up. The
iref bench lets the reference come up at the corner's supply, steps the
supply to 1.6, 1.8 and 2.0 V, and averages the nfet copy at the end of each
hold. The itemp bench does the same at ten temperatures from -40 to 125 C.
Their stretch figures are given in the table below.

=============================== ========== ========== ========== ==========
Figure                          tt         ss_hot     ff_cold    Limit
=============================== ========== ========== ========== ==========
line regulation (%/V)           5.12       4.97       6.05       -2 to 2
span over temperature (%)       3.67       3.85       3.39
=============================== ========== ========== ========== ==========

Under the combined models the span holds no resistor coefficient (section 5).

4.2 Crossings
-------------

Each crossing row runs a corner's process and passives at -40 and 125 C and
at 1.62 and 1.98 V. The unit current is the start-up bench's nfet copy at the
end of the 10 us ramp's run, held within 0.61 to 1.9 uA by the row
iref_window. Its maximum is the supply budget of the architecture, section
4.3, and its minimum keeps each main input device of four units at 52 uS at
the slow-cold end. In an operating point on the kit's combined models, 12
fingers of pfet_01v8 W 5 L 0.5 um give a gm/Id of 21.6 per volt at ss, -40 C
and 4 uA, and reach 52 uS at 2.43 uA.

The figures before the change come from ``signoff sim signoff/bias.toml
startup --corner CORNER --at temp=-40,125 --at vdd=1.62,1.98 --schematic`` on
the previous schematic, whose copies never started at -40 C and 1.62 V. The
figures after it come from the sign-off run on the extracted netlist. They
are given in the tables below, one a corner.

At tt the figures are these.

=================== =========== =========== =========== =========== ========= =========
Crossing            current     current     settle      settle      1 us ramp start-up
                    before (uA) after (uA)  before (us) after (us)  after     after
                                                                    (us)      (uA)
=================== =========== =========== =========== =========== ========= =========
-40 C, 1.62 V       0.043       1.001       no start    15.01       7.13      0.062
-40 C, 1.98 V       0.849       1.022       10.75       12.00       4.45      0.161
125 C, 1.62 V       1.343       0.967       10.90       12.77       5.40      0.071
125 C, 1.98 V       1.371       0.985       10.22       10.95       4.01      0.141
=================== =========== =========== =========== =========== ========= =========

At ss_hot, with the high passives, the figures are these.

=================== =========== =========== =========== =========== ========= =========
Crossing            current     current     settle      settle      1 us ramp start-up
                    before (uA) after (uA)  before (us) after (us)  after     after
                                                                    (us)      (uA)
=================== =========== =========== =========== =========== ========= =========
-40 C, 1.62 V       0.031       0.882       no start    16.26       8.41      0.057
-40 C, 1.98 V       0.717       0.901       11.30       12.63       5.08      0.146
125 C, 1.62 V       1.131       0.849       11.46       13.57       6.18      0.062
125 C, 1.98 V       1.155       0.865       10.28       11.54       4.50      0.126
=================== =========== =========== =========== =========== ========= =========

At ff_cold, with the low passives, the figures are these.

=================== =========== =========== =========== =========== ========= =========
Crossing            current     current     settle      settle      1 us ramp start-up
                    before (uA) after (uA)  before (us) after (us)  after     after
                                                                    (us)      (uA)
=================== =========== =========== =========== =========== ========= =========
-40 C, 1.62 V       0.061       1.164       no start    13.94       6.04      0.068
-40 C, 1.98 V       1.037       1.191       10.29       11.41       3.88      0.177
125 C, 1.62 V       1.650       1.129       10.34       12.05       4.74      0.079
125 C, 1.98 V       1.686       1.151       10.15       10.38       3.57      0.156
=================== =========== =========== =========== =========== ========= =========

Every copy settles before the end of the 1 ms ramp at every crossing. Over the
twelve crossings VREF lies from 0.2397 to 0.2597 V, VPT less VPC from 0.2757
to 0.3064 V and VNC less VNT from 0.2856 to 0.3089 V in the same run. Every
crossing row holds.

5 Temperature study
===================

Under the kit's combined models ngspice drops the xhigh_po body's
temperature coefficient. benches/bias/restore_tc.py scales every body's
length in the extracted netlist by 1 + tc1 dT + tc2 dT^2 from 25 C, 0.780
at 125 C and 1.172 at -40 C, so that a second run restores the coefficient.
The runs below take the extracted netlist of the sign-off run, scaled with
``python3 benches/bias/restore_tc.py extracted.spice restored.spice --temp
T`` or not, and run ``python3 benches/bias/bias_op.py --schematic
build/spice/bias_ref.spice`` with SIGNOFF_HEADER set to that run's header of
the corner and temperature and SIGNOFF_VDD to the supply, in
build/runs/ref-temperature. Their figures are given in the table below, each
pair without the coefficient first and with it second.

=============================== ============== ============== ==============
Figure, 1.8 V at tt             -40 C          27 C           125 C
=============================== ============== ============== ==============
unit current, nfet copy (uA)    1.012, 0.856   1.000, 1.005   0.975, 1.280
VREF (V)                        0.2547, 0.2524 0.2506, 0.2507 0.2435, 0.2492
VPT less VPC (V)                0.2906, 0.2886 0.2953, 0.2954 0.2961, 0.3013
VNC less VNT (V)                0.3023, 0.2998 0.2987, 0.2988 0.2910, 0.2977
=============================== ============== ============== ==============

VREF and both offsets stay inside their windows at 125 C with the
coefficient, since each is the unit current across a resistor of the
core's kind. The two ends of the architecture's section 4.3 are given in the
table below, against the tt value at 27 C and 1.8 V without the coefficient.

=================================== ============== ============== ==========
End                                 without (uA)   with (uA)      with, ratio
=================================== ============== ============== ==========
ff, 125 C, 1.98 V, low passives     1.149          1.509          1.51
ss, -40 C, 1.62 V, high passives    0.882          0.746          0.75
=================================== ============== ============== ==========

The fast-hot end stays under 1.9 times the typical current and the slow-cold
end over 0.65 times. The half's study of the two ends, ``python3
benches/ppaz/supply_ends.py --folder FOLDER`` biased by this reference,
forecasts 110.5 uA of amplifier supply at the fast-hot end with the
coefficient, and gives 59.4 uS in the main input devices at the slow-cold end.

6 Design notes
==============

The first candidate took the CTAT share by a resistor of 4 x 80 um of
xhigh_po from NG to VSS beside a diode-connected xcore_n1, with core pfets of
L 0.5 um. In runs of that candidate at tt and 1.8 V its current rose 1.52
times from 27 to 125 C, against 1.35 times without the resistor, and at
-40 C the loop settled at 0.32 uA with the start-up kick still on. With 4 x
20 um the kick held the loop at 0.63 to 0.66 uA at every temperature. The
follower form of section 2.1 replaced it.

Without xcore_cap the follower loop oscillated from rail to rail in the
start-up runs. With core pfets of 16 fingers at L 0.5 um and a cascode gate
set by a resistor in the PG branch, the line regulation came to 3 to 4 %/V,
but Newton's method at an operating point needed gmin stepping at almost
every corner and landed, at one to two points in a hundred, where an xhigh_po
body held over 100 V. The kit's body model turns its resistance negative
there. The self-cascodes of section 2.1 keep the mirror's devices narrow
enough that no such point turned up in 447 operating points of the
schematic from -40 to 125 C and 1.6 to 2.0 V at the three processes, with the
coefficient and without it. On the extracted netlist one of 231 still did,
at ff, 60 C and 2.0 V with the coefficient.

The benches therefore no longer use Newton's method from a zero guess. Even
at 0 V of supply it needed gmin stepping for this reference and passed
through an overflowing body expression, so every bench run starts with every
node at 0 V and lets the reference come up.

7 Open items
============

The line regulation misses its stretch limit at every corner, at 5.0 to
6.0 %/V. The rest comes from xcore_n2, whose drain follows the supply, and
from the self-cascodes' finite gain. A cascode on xcore_n2 has no room at
1.62 V in the cold. The bounding box misses the area stretch row. Amplifier benches that take this reference's operating point by
Newton's method pass through gmin stepping, and their figures need the same
check for a node held far outside the supply.
