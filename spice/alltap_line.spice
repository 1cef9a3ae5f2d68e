* twelve-stage voltage-to-delay line

* one stage: the cell, a second kick plate, its kick driver and its metering plates
* every plate is the 1.22 um unit of the lines and the chains, so the LSB follows the capacitor corner
* only through the devices and wiring on X, which do not
.subckt alltap_lstage VDDA VSS IN OUT VC NB NBC
XC VDDA VSS IN OUT VC NB NBC K VDDA X INB INB IN alltap_vdc
XUK X K sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XKAN KB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XKAP KB IN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.36 ps=4.36
XKBN K KB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKBP K KB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XU X VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22 m=10

* wire estimate on X, until the drawn stage is extracted
* the twelve plates on X sit over the stage in a 4 by 3 array at 2.06 um pitch, joined by their met3
* (7.7 by 5.6 um, 27.7 aF/um2 taken half over met1 and half over li, and 41 aF/um of fringe: 2.3 fF),
* and X runs about 13 um of met1 from the devices up to them (81 aF/um with both edges: 1.1 fF)
CWX X VSS 3.4f
.ends

.subckt alltap_line VDDA VSS IN OUT VC NB NBC

X1 VDDA VSS IN N1 VC NB NBC alltap_lstage
X2 VDDA VSS N1 N2 VC NB NBC alltap_lstage
X3 VDDA VSS N2 N3 VC NB NBC alltap_lstage
X4 VDDA VSS N3 N4 VC NB NBC alltap_lstage
X5 VDDA VSS N4 N5 VC NB NBC alltap_lstage
X6 VDDA VSS N5 N6 VC NB NBC alltap_lstage
X7 VDDA VSS N6 N7 VC NB NBC alltap_lstage
X8 VDDA VSS N7 N8 VC NB NBC alltap_lstage
X9 VDDA VSS N8 N9 VC NB NBC alltap_lstage
X10 VDDA VSS N9 N10 VC NB NBC alltap_lstage
X11 VDDA VSS N10 N11 VC NB NBC alltap_lstage
X12 VDDA VSS N11 OUT VC NB NBC alltap_lstage

* wire estimate, 10 um of met1 between neighbouring cells
CW1 N1 VSS 1.5f
CW2 N2 VSS 1.5f
CW3 N3 VSS 1.5f
CW4 N4 VSS 1.5f
CW5 N5 VSS 1.5f
CW6 N6 VSS 1.5f
CW7 N7 VSS 1.5f
CW8 N8 VSS 1.5f
CW9 N9 VSS 1.5f
CW10 N10 VSS 1.5f
CW11 N11 VSS 1.5f

.ends
