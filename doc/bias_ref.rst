.. ==============================================================================
.. bias_ref.rst               Datasheet of the beta-multiplier reference
.. ==============================================================================

========
bias_ref
========

1 Function
==========

bias_ref gives the amplifier its unit current of about 1 uA and the bias
voltages that carry it to both halves. A beta multiplier sets the current
through a res_xhigh_po resistor, with its MOS devices in weak inversion, so
that the current is PTAT over R and the gm of every biased device follows
1/R. A start-up branch pushes the loop out of its zero-current state. Two
low-voltage cascode branches and a reference branch give the outputs
(Design of a Low-power Precision Op Amp with Ping-pong Autozero
Architecture, sections 3.4 and 3.5).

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

The schematic, blocks/bias/bias_ref.sch, holds only bluprim symbols. Its
branches are given in the table below. Each carries the unit current but
the start-up branch, which carries the stack's current once SU is low.

=============== =============================== ================================
Branch          Instances                       Devices
=============== =============================== ================================
core, diode     xcore_p1, xcore_n1              pfet W 2 L 4 um, nfet W 2 L 4 um
core, resistor  xcore_p2, xcore_n2, xcore_r     pfet diode W 2 L 4 um, nfet 8
                                                fingers W 2 L 4 um, 2 x 6 um of
                                                xhigh_po 0.35 um wide
start-up        xstart_load1 to 6, xstart_sense six pfets W 0.5 L 20 um in
                xstart_kick                     series, nfet W 2 L 4 um, nfet
                                                W 0.42 L 1 um
pfet cascode    xsink_pc, xres_pc, xpt_cascode, nfet W 2 L 4 um, 4 x 9.5 um of
                xpt_unit                        xhigh_po, pfets W 2 L 1 um
nfet cascode    xsource_nc, xres_nc,            pfet W 2 L 4 um, 4 x 9.5 um of
                xnt_cascode, xnt_unit           xhigh_po, nfets W 1 L 2 um
reference       xsource_diode, xref_diode,      pfets W 2 L 4 um, nfet W 1 L 2
                xsource_ref, xres_top,          um, 4 x 15 um and 2 x 9.5 um of
                xres_bottom                     xhigh_po
=============== =============================== ================================

The cascode offsets are the unit current across a resistor of the same
kind as the core's, so they hold against process and grow with
temperature as the current does. VREF takes a share of an nfet diode's
gate voltage through the divider and a PTAT share from the unit current
injected at its tap, so that the two temperature slopes nearly cancel.
While the loop rests at zero current, the pfet stack lifts SU and the kick
device draws current from PG into NG. Once NG rises, the sense device
holds SU low and the kick device turns off.

3 Layout
========

blocks/bias/bias_ref.py places every instance in one column with a routing
channel on each side, as the amplifier's blocks do. A resistor's heads take
a via and a met2 stub out of their own sides. The bounding box is 8,982
um2, and `make pictures` draws it to build/pictures/bias_ref.png. DRC on
both decks, LVS with ports and sizes, and the layout check pass.

4 Results
=========

The figures below come from `signoff sim signoff/bias.toml BENCH` of the
startup and bias_op benches on the extracted netlist. The start-up bench
ramps the supply from 0 V and reads the settle time to 5 % of bench copies
of the units. The bias_op bench reads the operating point with the start-up
branch's current spliced out of the extracted netlist. The figures are
given in the table below.

=============================== ========== ========== ========== ==========
Figure                          tt         ss_hot     ff_cold    Limit
=============================== ========== ========== ========== ==========
settle, 10 us ramp (us)         11.43      12.15      10.62      100
settle, 1 us ramp (us)          4.06       4.81       3.37       100
settle after a 1 ms ramp (us)   0          0          0          100
unit current, nfet copy (uA)    1.033      1.131      1.035
start-up branch (uA)            0.103      0.062      0.177      0.2
VREF (V)                        0.258      0.288      0.239      0.2 to 0.3
VPT less VPC (V)                0.290      0.363      0.248      0.2 to 0.38
VNC less VNT (V)                0.293      0.369      0.250      0.2 to 0.38
=============================== ========== ========== ========== ==========

After the 1 ms ramp both copies settle before the supply is fully up. The
offset window follows the half's sizing, whose cascode gates lie 0.3 V past
the gates below them with 83 mV to spare at ss_hot. On the schematic the
bias_op figures agree within 0.1 %, and the start-up settles up to 0.6 us
sooner.

The iref bench sweeps the supply from 1.6 to 2.0 V and the itemp bench
the temperature from -40 to 125 C, both reading the nfet copy. Their
stretch figures are given in the table below.

=============================== ========== ========== ========== ==========
Figure                          tt         ss_hot     ff_cold    Limit
=============================== ========== ========== ========== ==========
line regulation (%/V)           6.76       5.69       215.94     -2 to 2
span over temperature (%)       50.4       125.4      50.6
=============================== ========== ========== ========== ==========

The line misses its stretch limit at every corner. At ff_cold the copy
carries only 0.15 uA at 1.6 V, the same loss of headroom in the cold that
the crossing below shows. Under the combined models the span holds no
resistor coefficient.

5 Temperature study
===================

Under the kit's combined models ngspice drops the xhigh_po body's
temperature coefficient. benches/bias/restore_tc.py scales every body's
length in the extracted netlist by 1 + tc1 dT + tc2 dT^2 from 25 C, 0.780
at 125 C and 1.172 at -40 C, so that a second run restores the
coefficient. The runs below were made outside CI with the tt header of
the start-up bench's signoff run, at 1.8 V, on the extracted netlist and
on its scaled copies. Their figures are given in the table below, each
pair without the coefficient first and with it second.

=============================== ============== ============== ==============
Figure                          -40 C          27 C           125 C
=============================== ============== ============== ==============
unit current, nfet copy (uA)    0.837, 0.686   1.034          1.359, 1.900
VREF (V)                        0.232, 0.224   0.258          0.293, 0.314
VPT less VPC (V)                0.233, 0.224   0.290          0.383, 0.415
VNC less VNT (V)                0.237, 0.228   0.293          0.385, 0.420
=============================== ============== ============== ==============

With the coefficient the current rises by 1.84 times from 27 C to 125 C and
falls to 0.66 times at -40 C. Scaled from the supply budget of the
architecture, section 4.3, whose typical total is 78.5 uA, the amplifier
draws about 144 uA at tt and 125 C. At ss_hot the signed-off current of
1.131 uA grows by the same 1.40 times that the coefficient adds at 125 C,
which gives 120 uA against the 150 uA limit. The fast-hot crossing with low
resistance, 1.65 uA without the coefficient, would reach about 175 uA. At
-40 C the coefficient takes the current to 0.82 times its value without it.
Scaled so, the half's unity-gain frequency of 2.380 MHz after extraction at
ff_cold falls to about 1.95 MHz. At tt and -40 C the weak-inversion gm of
0.66 times the current at 233 K against 300 K gives 0.85 times the tt
figure, about 1.5 MHz, against the 1 MHz limit. VREF and both cascode
offsets leave their windows at 125 C with the coefficient.

6 Open items
============

The crossings were run once with the start-up bench's decks from the
signoff runs, their headers changed. At ss, -40 C and 1.62 V the unit
copies end at 0.03 uA, so the reference or its copies do not come up
there. At ff, 125 C and 1.62 V the copies settle in 11.0 us. With the
passives against the transistors, the unit current is 1.68 uA at ss with
low resistance and capacitance and 0.71 uA at ff with high. The cold
start-up, the line regulation, and the misses that the restored
coefficient shows at 125 C wait for a mend, and stand in the open items of
the reference and of the crossing study.
