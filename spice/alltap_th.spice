* track-and-hold, lvt transmission gate with dummies

.subckt alltap_th VDDA VSS VI VH CK CKB

* switch
XSN VI CK VH VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ lvt, 250 ohm against the 1 kohm source
XSP VI CKB VH VDDA sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 nf=8 ad=2.9 as=3.625 pd=22.32 ps=27.9 $ wide, carries 1.0 V alone at ss_cold where the nfet is nearly off

* dummies on the hold side take back the channel charge
* the pfet dummy is below half size because the input capacitor keeps more than half of the channel charge
* on the input side; trimmed against the held error at 1.3 V at ff_hot and at 1.0 V at ss_cold
XDN VH CKB VH VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP VH CK VH VDDA sky130_fd_pr__pfet_01v8_lvt w=9.4 l=0.35 nf=4 ad=1.36 as=2.04 pd=10.56 ps=15.84

* input capacitor
* without it the source side of a 1 kohm input swings with the clock edges and pushes charge through
* the closing switch onto VH, which a 100 ohm reference does not, so no one dummy size suits both
XCI VI VSS sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5 $ 0.5 pF

* hold capacitor
XCH VH VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, settles in the pulse after the lines take their charge

.ends
