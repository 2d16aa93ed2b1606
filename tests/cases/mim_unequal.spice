* ==============================================================================
* mim_unequal.spice          Four units against five, standing in for bp_mimarray
* ==============================================================================

* Units of one size carry the ramp current in proportion to their count, so
* the bench must read 4 / 5 - 1 = -20 % here, and 5 / 4 - 1 = +25 % with the
* ports A and B exchanged.

.subckt bp_mimarray A B BOT VSS
XA1 A BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA2 A BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA3 A BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XA4 A BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB1 B BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB2 B BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB3 B BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB4 B BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XB5 B BOT sky130_fd_pr__cap_mim_m3_1 w=5 l=5
.ends bp_mimarray
