* ==============================================================================
* half_loop.sp               Loop gains of ppaz_half, amplifying and nulling
* ==============================================================================

* Each loop is opened at a MOS gate by a series probe of 1 V AC, at INN while
* the half amplifies and at HOLD while it nulls. The loop gain T is the
* probe's return side over its gate side, negated. A gate draws no current at
* low frequency and its capacitance is small beside the node that drives it,
* so voltage injection alone reads T.

* While the half amplifies, its hold node is set to 0.25 V through 1e12 H,
* which leaves it floating from 1 Hz up on a bench capacitor of 7.5 pF, the
* least hold capacitance that the sizing reports. The capacitor stands in for
* ppaz_azswitch, whose off switch AC analysis would read as a coupling of
* about 1.9 pS that the clocked circuit does not have (Design review, section
* 3, item T3).

* Each loop has its own instance of the bias stand-in, so that neither probe
* reaches the other loop through the bias lines. The stand-in's unit devices
* are the inputs of low-voltage cascode mirrors, so that they sit at the
* drain voltage of the sources and sinks they bias, as bias_ref's cascode
* distribution will. Its cascode gates lie 0.3 V past the unit gates.

* A loop of the wrong sense starts near +180 degrees and would read 270
* degrees of margin, so the continuous phase is taken between -270 and +90
* degrees at 1 Hz. A figure whose crossing is not found stays unprinted.

.param vdd   = 1.8
.param vcm   = 0.3
.param cload = 10p

* ------------------------------------------------------------------------------
* Bias stand-in
* ------------------------------------------------------------------------------

.subckt bias_standin VDD VSS VPT VPC VNC VNT VREF
Ipt   VPT   VSS   1u
Xptc  VPT   VPC   PTS   VDD  sky130_fd_pr__pfet_01v8 w=2 l=1
Xpt   PTS   VPT   VDD   VDD  sky130_fd_pr__pfet_01v8 w=2 l=1
Int   VDD   VNT   1u
Xntc  VNT   VNC   NTS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=2
Xnt   NTS   VNT   VSS   VSS  sky130_fd_pr__nfet_01v8 w=1 l=2
Bpc   VPC   VSS   V = v(VPT, VSS) - 0.3
Bnc   VNC   VSS   V = v(VNT, VSS) + 0.3
Vref  VREF  VSS   0.25
.ends bias_standin

* ------------------------------------------------------------------------------
* Supply and common mode
* ------------------------------------------------------------------------------

Vdd          vdd         0            {vdd}
Vcm          cm          0            {vcm}

* ------------------------------------------------------------------------------
* Amplifying loop
* ------------------------------------------------------------------------------

xbias_amp    vdd 0 vpt_amp vpc_amp vnc_amp vnt_amp vref_amp bias_standin

* PHI_AMP, PHIB_AMP, PHI_NULL and PHIB_NULL at vdd, 0, 0 and vdd.
xamp         vdd 0 cm inn_amp out_amp half_out_amp hold_amp vref_amp
+            vdd 0 0 vdd vpt_amp vpc_amp vnc_amp vnt_amp ppaz_half

Vprobe_amp   inn_amp     out_amp      dc 0 ac 1
Cload        out_amp     0            {cload}

Lhold        hold_amp    hold_set     1e12
Vhold        hold_set    0            0.25
Chold        hold_amp    0            7.5p

* ------------------------------------------------------------------------------
* Nulling loop
* ------------------------------------------------------------------------------

xbias_null   vdd 0 vpt_null vpc_null vnc_null vnt_null vref_null bias_standin

* PHI_AMP, PHIB_AMP, PHI_NULL and PHIB_NULL at 0, vdd, vdd and 0. INP, INN
* and OUT sit on the common-mode source, as the other half holds OUT.
xnull        vdd 0 cm cm cm half_out_null hold_null vref_null
+            0 vdd vdd 0 vpt_null vpc_null vnc_null vnt_null ppaz_half

xswitch      half_out_null hold_return vdd vdd 0 ppaz_azswitch
Vprobe_null  hold_null   hold_return  dc 0 ac 1

* ------------------------------------------------------------------------------
* Figures
* ------------------------------------------------------------------------------

.control
ac dec 20 1 1g
let mhz = real(frequency) / 1e6

* Amplifying loop
let amp = -v(out_amp) / v(inn_amp)
let amp_db = db(amp)
let amp_phase = 180 / pi * cphase(amp)
if amp_phase[0] > 90
  let amp_phase = amp_phase - 360
end
let amp_margin = 180 + amp_phase
meas ac gain_db find amp_db at=10
meas ac ugf_mhz find mhz when amp_db=0 fall=1
meas ac pm_deg find amp_margin when amp_db=0 fall=1

* Nulling loop
let null = -v(hold_return) / v(hold_null)
let null_db = db(null)
let null_phase = 180 / pi * cphase(null)
if null_phase[0] > 90
  let null_phase = null_phase - 360
end
let null_margin = 180 + null_phase
meas ac null_pm_deg find null_margin when null_db=0 fall=1
.endc

.end
