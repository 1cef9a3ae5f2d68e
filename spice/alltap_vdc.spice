* charge-metered current-starved delay cell

.subckt alltap_vdc VDDA VSS IN OUT VC NB NBC K R

* input phases, held reset while R is low
* R resets every chain cell at once, early in the track pulse, so that their recharge from VREF has settled
* before the reference track-and-hold opens; the lines tie it high
XIAN INB IN IR VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRN IR R VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ wide, on through every conversion
XIAP INB IN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ hvt, an off pfet_01v8 leaks in power-down
XIRP INB R VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIBN RUN INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIBP RUN INB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* recharge gate, on while IN is low
XTGN X INB VC VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ lvt passes 0.7 V at ss_cold
XTGP X IN VC VDDA sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* cascode source node follows VC while idle
* D is parked at VC rather than left to float, because a floating D settles at VC or at NBC less
* a threshold, whichever is lower, and the charge it then gives up bends the low end of the curve
XDP D IN VC VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* metering and kick capacitors
XCX X VSS sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ 35 fF, linear bulk of the 65 fF on X
XCK X K sky130_fd_pr__cap_mim_m3_1 w=1.61 l=1.61 $ 6.2 fF, sets the lsb against about 65 fF on X

* starved source, switched below the cascode
* XMC is short because its gate charge, swung by D on every cell at each reset and start, pumped NBC by 0.4 V
* a cycle at l=0.5 and made each conversion depend on the one before
XMC X NBC D VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ narrow, its drain junction is nonlinear charge on X
XSW D RUN S VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.87 ps=5.16 $ 25 mV at 60 uA
XMS S NB VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 $ 60 uA at gm/id 8, long for matching

* receiving stage, pull-up live only while the cell runs
XRN Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ threshold 0.6 V at every corner
XRP Y X M VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRE M INB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* receiving node cleared with the input
* a cell would otherwise reset only once X climbs past the receiving threshold, which at an
* input of 0.7 V is barely above it, and the slow reset ripple left the track-and-hold unsettled
XRR Y INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* buffer
XB1N YB Y VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB1P YB Y VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XB2N OUT YB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ drives a cell and an arbiter
XB2P OUT YB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.36 ps=4.36

.ends
