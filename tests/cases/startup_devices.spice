* ==============================================================================
* startup_devices.spice      Ideal kit devices for the start-up bench
* ==============================================================================

* Each device carries gain x W/L x its gate voltage from source, with 2 uA/V
* at the unit sizes, flattened by tanh over the first 10 mV of drain voltage.
* A diode-connected unit and the bench copy on its gate then carry the same
* current wherever the copy has 0.1 V or more across each device.

* Rleak gives each node of a stack a path at zero current, a few pA at most.

.subckt sky130_fd_pr__nfet_01v8 D G S B w=1 l=1
Bchannel  D  S  I = 4u * w / l * v(G, S) * tanh(v(D, S) / 10m)
Rleak     D  S  1e12
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 D G S B w=1 l=1
Bchannel  S  D  I = 1u * w / l * v(S, G) * tanh(v(S, D) / 10m)
Rleak     S  D  1e12
.ends sky130_fd_pr__pfet_01v8
