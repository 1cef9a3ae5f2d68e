* input and reference delay lines with their start driver

.include "alltap_line.spice"
.include "alltap_vdc.spice"

.subckt alltap_core VDDA VSS START VH VHR NB NBC OUTI OUTR

* start driver, one node into both lines
XS1N STB START VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS1P STB START VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.36 ps=4.36
XS2N GO STB VSS VSS sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=4.36 ps=4.36 $ drives two cells with equal wires
XS2P GO STB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.94 ps=7.94

* lines
XLI VDDA VSS GO OUTI VH NB NBC alltap_line
XLR VDDA VSS GO OUTR VHR NB NBC alltap_line

* end dummies, whole stages held idle
XDI VDDA VSS VSS DUMI VSS NB NBC alltap_lstage
XDR VDDA VSS VSS DUMR VSS NB NBC alltap_lstage

* wire estimate, start and output routes
CWG GO VSS 4f
CWI OUTI VSS 3f
CWR OUTR VSS 3f

.ends
