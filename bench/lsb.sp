alltap, LSB from a line cell's delay gain between codes 2 and 61 and the Vernier step at VREF
* written by scripts/benches.py

.include "../spice/alltap_vdc.spice"
.include "../spice/alltap_line.spice"
.option klu

* supplies, reference and bias
VDDA VDDA 0 {vdd}
VSS VSS 0 0
VREF VREF 0 {vref}
VRST RST 0 PULSE({vdd} 0 1n 100p 100p 100n 200n)
XBIAS VDDA VSS VSS NB NBC alltap_bias

* the starving gates of the rest of the converter's 150 cells on NB, about 58 fF each at tt (kit model, op);
* without them every start in the bench kicks NB far harder than in the converter, and the LSB at ss_cold read 1.6 % low
CNB NB VSS 8.5p

* buffered start edges
VEDGE EDGE 0 PULSE(0 {vdd} 4n 50p 50p 40n 80n)
XEDGEN EDGEB EDGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEDGEP EDGEB EDGE VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XINN IN EDGEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINP IN EDGEB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XINCN INC EDGEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINCP INC EDGEB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* line stage loaded by a second one
VVC VC 0 {vref+-29.5*0.009375}
XL1 VDDA VSS IN OUT VC NB NBC alltap_lstage
XL2 VDDA VSS OUT OUT2 VC NB NBC alltap_lstage

* chain reset, low while RST is high
XRBN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBP RSTB RST VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWRSTB RSTB VSS 60f

* recharge gates, four gates behind the chain reset
XTD1N TD1 RSTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTD1P TD1 RSTB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTD2N TD2 TD1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTD2P TD2 TD1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTD3N TD3 TD2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTD3P TD3 TD2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTD4N TD4 TD3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XTD4P TD4 TD3 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XTGNN TGN TD4 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGNP TGN TD4 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTGPN TGP TGN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTGPP TGP TGN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWTGN TGN VSS 40f
CWTGP TGP VSS 40f

* kick of the slow chains from VREF once the gates are shut
XKD1N KD1 TGP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKD1P KD1 TGP VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKSN KS KD1 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XKSP KS KD1 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 nf=4 ad=2.32 as=3.48 pd=18.32 ps=27.48
CWKS KS VSS 40f

* chain S, slow
XS1 VDDA VSS INC S1 VREF NB NBC KS RSTB SX1 SB1 TGN TGP alltap_vdc
XS1U1 SX1 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XS1U2 SX1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWS1 S1 VSS 2f
XS2 VDDA VSS S1 S2 VREF NB NBC KS RSTB SX2 SB2 TGN TGP alltap_vdc
XS2U1 SX2 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XS2U2 SX2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWS2 S2 VSS 2f

* chain F, fast
XF1 VDDA VSS INC F1 VREF NB NBC VSS RSTB FX1 FB1 TGN TGP alltap_vdc
XF1U1 FX1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XF1U2 FX1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWF1 F1 VSS 2f
XF2 VDDA VSS F1 F2 VREF NB NBC VSS RSTB FX2 FB2 TGN TGP alltap_vdc
XF2U1 FX2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XF2U2 FX2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWF2 F2 VSS 2f

.control
set num_threads=1
save v(vdda) v(vref) v(in) v(inc) v(out) v(s1) v(f1)

* code 2, and the chain cells
tran 5p 10n 0 5p
meas tran vddv find v(vdda) at=1n
meas tran vr find v(vref) at=1n
let h = vddv / 2
meas tran dlow trig v(in) val=$&h rise=1 targ v(out) val=$&h rise=1
meas tran tslow trig v(inc) val=$&h rise=1 targ v(s1) val=$&h rise=1
meas tran tfast trig v(inc) val=$&h rise=1 targ v(f1) val=$&h rise=1
let tu = tslow - tfast
set tu = $&tu
set dlow = $&dlow

* code 61; vectors of the first run are gone with its plot, so its figures travel as variables
let vc = vr + 29.5 * 0.009375
alter VVC dc = $&vc
tran 5p 10n 0 5p
meas tran vddv find v(vdda) at=1n
let h = vddv / 2
meas tran dhigh trig v(in) val=$&h rise=1 targ v(out) val=$&h rise=1
let gain = (dhigh - $dlow) / (59 * 0.009375)
let tu_ps = $tu * 1e12
let gain_ps_mv = gain * 1e9
let lsb_mv = $tu / (12 * gain) * 1e3
echo "tu_ps = $&tu_ps"
echo "gain_ps_mv = $&gain_ps_mv"
echo "lsb_mv = $&lsb_mv"
.endc
.end
