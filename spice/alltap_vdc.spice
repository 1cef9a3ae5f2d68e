* charge-metered current-starved delay cell

* X, INB, TN and TP are ports because the metering capacitors and the recharge gate's drive differ between
* the line and the chains: a line stage adds its plates on X and ties TN to INB and TP to IN, while the
* chains drive TN and TP from the chain reset so that their cells recharge together and then float
.subckt alltap_vdc VDDA VSS IN OUT VC NB NBC K R X INB TN TP

* input phases, held reset while R is low
XIAN INB IN IR VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ timed edge, wide for matching
XIRN IR R VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XIAP INB IN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.36 ps=4.36 $ hvt, an off pfet_01v8 leaks in power-down; wide for the reset ripple
XIRP INB R VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIBN RUN INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIBP RUN INB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.36 ps=4.36 $ timed edge

* recharge gate
XTGN X TN VC VSS sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 nf=2 ad=0.12 as=0.24 pd=1.0 ps=2.0 $ lvt passes 0.7 V at ss_cold, X on the shared drain
XTGP X TP VC VDDA sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 nf=2 ad=0.24 as=0.49 pd=1.42 ps=2.84

* cascode source node follows X while idle, so a cell kicked away from VC waits with no current through XMC
XDP D IN X VDDA sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.12 as=0.12 pd=1.42 ps=1.42

* kick plate, the unit that the line's and the chains' plates on X are drawn against
XCK X K sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22

* starved source, switched below the cascode
XMC X NBC D VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=2 ad=0.145 as=0.29 pd=1.29 ps=2.58 $ small drain on X
XSW D RUN S VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16
XMS S NB VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.74 ps=20.61 $ about 85 uA, long for matching

* receiving stage, pull-up live only while the cell runs
XRN Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16 $ threshold 0.6 V at every corner, wide for matching
XRP Y X M VDDA sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XRE M INB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* receiving node cleared with the input
* a cell would otherwise reset only once X climbs past the receiving threshold, which at an
* input of 0.7 V is barely above it, and the slow reset ripple left the track-and-hold unsettled
XRR Y INB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* buffer
XB1N YB Y VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ timed edge
XB1P YB Y VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.36 ps=4.36 $ reset ripple
XB2N OUT YB VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ reset ripple
XB2P OUT YB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ timed edge

.ends
