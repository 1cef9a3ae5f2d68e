* track-and-hold, lvt transmission gate with half-size dummies

.subckt alltap_th VDDA VSS VI VH CK CKB

* switch
XSN VI CK VH VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ lvt, 250 ohm against the 1 kohm source
XSP VI CKB VH VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74

* dummies on the hold side take back the channel charge
XDN VH CKB VH VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP VH CK VH VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16

* hold capacitor
XCH VH VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, settles in the pulse after the lines take their charge

.ends
