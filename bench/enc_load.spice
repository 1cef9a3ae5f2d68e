* input devices on the D pin of sky130_fd_sc_hd__dfxtp_1, the load that one capture flop puts on its T

.subckt alltap_flop_load D VDD VSS
XP N D VDD VDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the cell's D pfet (X5)
XN N D VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the cell's D nfet (X21)
.ends
