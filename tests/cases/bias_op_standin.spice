* ==============================================================================
* bias_op_standin.spice      bias_ref with outputs and start-up current known
* ==============================================================================

* Ideal sources set the outputs, so the operating-point bench must read
* VREF at 0.25 V, VPT 0.3 V above VPC and VNC 0.25 V above VNT. VPT sits
* 1 V under VDD and VNT 0.7 V over VSS.

* XSTART stands for the top device of the start-up branch, a kit pfet of the
* schematic's size whose drain current Istart sets at 0.1 uA. Rsupply draws
* 16 to 20 uA from VDD beside it, which a bench that read the supply's whole
* current would add to the branch's.

.subckt bias_ref VDD VSS VPT VPC VNC VNT VREF

* Start-up branch
XSTART   SL1      VSS       VDD      VDD     sky130_fd_pr__pfet_01v8 w=0.5 l=20
Istart   SL1      VSS       0.1u
Rsupply  VDD      VSS       100k

* Outputs
Vref     VREF     VSS       0.25
Vpt      VDD      VPT       1.0
Vpc      VPT      VPC       0.3
Vnt      VNT      VSS       0.7
Vnc      VNC      VNT       0.25

.ends bias_ref
