* alltap_ctl track, reset and start timing

.subckt alltap_ctl VDDD VSS CLK PD CK CKB START RST

* clock gating
* pd reaches the gate only while clk is low. a pd edge while clk is high therefore never cuts the ramp short, and no runt track pulse can form.
XPDL PD CLK VSS VSS VDDD VDDD PDL sky130_fd_sc_hd__dlxtn_1
XGATE PDL CLK VSS VSS VDDD VDDD CLKGB sky130_fd_sc_hd__nand2b_1

* track one-shot
* RAMP charges through XOSP and the poly resistor while the gated clock is high and is cleared while it is low. the pulse ends
* when RAMP reaches the threshold of XENP/XENN, 0.40 to 0.45 VDDD over the corners.
* XOSP is a long pfet in series with the poly resistor and takes a large share of the ramp resistance,
* so that the pulse follows the transistor corner and no longer shrinks by a quarter with the resistors low
XOSP RAMPIN CLKGB VDDD VDDD sky130_fd_pr__pfet_01v8 w=1 l=1.4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ standard vt, hvt at this length runs away at ss_cold
XOSR RAMPIN RAMP VSS sky130_fd_pr__res_high_po w=0.35 l=86 $ 87 kohm, 15.2 ns at tt, 24.9 ns at ss_cold, 12.5 ns at ff_hot
XOSC RAMP VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 206 fF
XOSN RAMP CLKGB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clears RAMP to 2 % in 1.7 ns at tt, 2.2 ns at ss_cold
XENP ENDB RAMP VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ large for matching, pulse sigma 0.6 %
XENN ENDB RAMP VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* XOSF pulls RAMP up once ENDB falls, so that supply noise on the slow ramp cannot make END chatter
XOSF RAMP ENDB VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, XOSN must win
XEND ENDB VSS VSS VDDD VDDD END sky130_fd_sc_hd__inv_1
XPULSE CLKGB END VSS VSS VDDD VDDD PULSE sky130_fd_sc_hd__nor2_1

* power-down override
XTRACKB PULSE PD VSS VSS VDDD VDDD TRACKB sky130_fd_sc_hd__nor2_1
XTRN TRACK TRACKB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the ckb driver through the pass gate
XTRP TRACK TRACKB VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWTRACK TRACK VSS 5f $ wire estimate

* switch drivers
* the pass gate, always on, stands in for the extra inverter of the ck path, so that ck and ckb cross within 22 ps at tt
* and 52 ps at ss_cold
XCKIN CKG TRACK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCKIP CKG TRACK VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ wide, the falling ck edge sets the crossing
XCKN CK CKG VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74 $ 95 to 137 ps edges at tt into the switches and 80 fF
XCKP CK CKG VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74
XCKBTN TRACK VDDD CKBG VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCKBTP TRACK VSS CKBG VDDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XCKBN CKB CKBG VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=4 ad=0.87 as=1.305 pd=7.16 ps=10.74 $ same as the ck driver
XCKBP CKB CKBG VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=14 l=0.15 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74

* reset and start delay
XTDR CKG TDRAMP VSS sky130_fd_pr__res_high_po w=0.35 l=29.5 $ 30 kohm
XTDC TDRAMP VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ 53 fF, start 1.46 ns after ck falls at tt
XTDN TD TDRAMP VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ threshold near mid-supply, td rises a little later than it falls
XTDP TD TDRAMP VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* reset driver
XRSTG TRACK TD VSS VSS VDDD VDDD RSTB sky130_fd_sc_hd__nand2_1 $ rst rises 2.5 ns after clk at tt, 1.96 ns at ff_hot
XRSTN RST RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16 $ 196 to 222 ps edges at tt into the 63 arbiter resets and 60 fF
XRSTP RST RSTB VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74

* start
XSTART TRACK TD ARMEDB VSS VSS VDDD VDDD START sky130_fd_sc_hd__nor3_1

* start armed by the first track pulse after power-down
* the lines stay reset from the PD release to the end of the first track pulse, so the bias settles
* with every cell idle and the first conversion after a release is a normal one.
* the latch is set by PULSE and TD together, about 2 ns into the pulse, so ARMED never rises ahead of TRACK and START
* cannot glitch. PD wins over the set.
XARMB PULSE TD ARMED VSS VSS VDDD VDDD ARMEDB sky130_fd_sc_hd__a21oi_1
XARM PD ARMEDB VSS VSS VDDD VDDD ARMED sky130_fd_sc_hd__nor2_1

.ends
