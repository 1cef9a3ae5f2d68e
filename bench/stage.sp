alltap, Vernier stage mismatch: a slow and a fast chain from one edge, eight taps with their arbiters
* written by scripts/benches.py

.include "../spice/alltap_vdc.spice"
.include "../spice/alltap_arb.spice"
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

* buffered start edge
VEDGE EDGE 0 PULSE(0 {vdd} 4n 50p 50p 40n 80n)
XEDGEN EDGEB EDGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEDGEP EDGEB EDGE VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XINN IN EDGEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINP IN EDGEB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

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
XS1 VDDA VSS IN S1 VREF NB NBC KS RSTB SX1 SB1 TGN TGP alltap_vdc
XS1U1 SX1 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XS1U2 SX1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWS1 S1 VSS 2f
XS2 VDDA VSS S1 S2 VREF NB NBC KS RSTB SX2 SB2 TGN TGP alltap_vdc
XS2U1 SX2 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XS2U2 SX2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWS2 S2 VSS 2f
XS3 VDDA VSS S2 S3 VREF NB NBC KS RSTB SX3 SB3 TGN TGP alltap_vdc
XS3U1 SX3 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XS3U2 SX3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWS3 S3 VSS 2f
XS4 VDDA VSS S3 S4 VREF NB NBC KS RSTB SX4 SB4 TGN TGP alltap_vdc
XS4U1 SX4 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XS4U2 SX4 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWS4 S4 VSS 2f
XS5 VDDA VSS S4 S5 VREF NB NBC KS RSTB SX5 SB5 TGN TGP alltap_vdc
XS5U1 SX5 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XS5U2 SX5 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWS5 S5 VSS 2f
XS6 VDDA VSS S5 S6 VREF NB NBC KS RSTB SX6 SB6 TGN TGP alltap_vdc
XS6U1 SX6 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XS6U2 SX6 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWS6 S6 VSS 2f
XS7 VDDA VSS S6 S7 VREF NB NBC KS RSTB SX7 SB7 TGN TGP alltap_vdc
XS7U1 SX7 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XS7U2 SX7 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWS7 S7 VSS 2f
XS8 VDDA VSS S7 S8 VREF NB NBC KS RSTB SX8 SB8 TGN TGP alltap_vdc
XS8U1 SX8 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XS8U2 SX8 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWS8 S8 VSS 2f
XS9 VDDA VSS S8 S9 VREF NB NBC KS RSTB SX9 SB9 TGN TGP alltap_vdc
XS9U1 SX9 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XS9U2 SX9 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWS9 S9 VSS 2f

* chain F, fast
XF1 VDDA VSS IN F1 VREF NB NBC VSS RSTB FX1 FB1 TGN TGP alltap_vdc
XF1U1 FX1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XF1U2 FX1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWF1 F1 VSS 2f
XF2 VDDA VSS F1 F2 VREF NB NBC VSS RSTB FX2 FB2 TGN TGP alltap_vdc
XF2U1 FX2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XF2U2 FX2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWF2 F2 VSS 2f
XF3 VDDA VSS F2 F3 VREF NB NBC VSS RSTB FX3 FB3 TGN TGP alltap_vdc
XF3U1 FX3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XF3U2 FX3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWF3 F3 VSS 2f
XF4 VDDA VSS F3 F4 VREF NB NBC VSS RSTB FX4 FB4 TGN TGP alltap_vdc
XF4U1 FX4 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XF4U2 FX4 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWF4 F4 VSS 2f
XF5 VDDA VSS F4 F5 VREF NB NBC VSS RSTB FX5 FB5 TGN TGP alltap_vdc
XF5U1 FX5 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XF5U2 FX5 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWF5 F5 VSS 2f
XF6 VDDA VSS F5 F6 VREF NB NBC VSS RSTB FX6 FB6 TGN TGP alltap_vdc
XF6U1 FX6 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XF6U2 FX6 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWF6 F6 VSS 2f
XF7 VDDA VSS F6 F7 VREF NB NBC VSS RSTB FX7 FB7 TGN TGP alltap_vdc
XF7U1 FX7 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XF7U2 FX7 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWF7 F7 VSS 2f
XF8 VDDA VSS F7 F8 VREF NB NBC VSS RSTB FX8 FB8 TGN TGP alltap_vdc
XF8U1 FX8 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XF8U2 FX8 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWF8 F8 VSS 2f
XF9 VDDA VSS F8 F9 VREF NB NBC VSS RSTB FX9 FB9 TGN TGP alltap_vdc
XF9U1 FX9 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XF9U2 FX9 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWF9 F9 VSS 2f

* arbiters, the slow tap on A as in the upper half of the converter
XA1 VDDA VSS S1 F1 RST T1 alltap_arb
XA2 VDDA VSS S2 F2 RST T2 alltap_arb
XA3 VDDA VSS S3 F3 RST T3 alltap_arb
XA4 VDDA VSS S4 F4 RST T4 alltap_arb
XA5 VDDA VSS S5 F5 RST T5 alltap_arb
XA6 VDDA VSS S6 F6 RST T6 alltap_arb
XA7 VDDA VSS S7 F7 RST T7 alltap_arb
XA8 VDDA VSS S8 F8 RST T8 alltap_arb

.control
set num_threads=1
save v(vdda) v(s1) v(f1) v(s2) v(f2) v(s3) v(f3) v(s4) v(f4) v(s5) v(f5) v(s6) v(f6) v(s7) v(f7) v(s8) v(f8)

* the run stops once the last measured tap is high (1.3 V is above half of every corner's supply), and
* ngspice then logs the stop as too many iterations without convergence, which is not a failure
stop when v(s8) > 1.3
tran 5p 18n 0 5p
meas tran vddv find v(vdda) at=1n
let h = vddv / 2
meas tran ts1 when v(s1)=$&h rise=1 from=4n
meas tran tf1 when v(f1)=$&h rise=1 from=4n
meas tran ts2 when v(s2)=$&h rise=1 from=4n
meas tran tf2 when v(f2)=$&h rise=1 from=4n
meas tran ts3 when v(s3)=$&h rise=1 from=4n
meas tran tf3 when v(f3)=$&h rise=1 from=4n
meas tran ts4 when v(s4)=$&h rise=1 from=4n
meas tran tf4 when v(f4)=$&h rise=1 from=4n
meas tran ts5 when v(s5)=$&h rise=1 from=4n
meas tran tf5 when v(f5)=$&h rise=1 from=4n
meas tran ts6 when v(s6)=$&h rise=1 from=4n
meas tran tf6 when v(f6)=$&h rise=1 from=4n
meas tran ts7 when v(s7)=$&h rise=1 from=4n
meas tran tf7 when v(f7)=$&h rise=1 from=4n
meas tran ts8 when v(s8)=$&h rise=1 from=4n
meas tran tf8 when v(f8)=$&h rise=1 from=4n

* steps, each the growth of the slow chain's lag over one stage
let step1_ps = (ts1 - tf1) * 1e12
echo "step1_ps = $&step1_ps"
let step2_ps = ((ts2 - tf2) - (ts1 - tf1)) * 1e12
echo "step2_ps = $&step2_ps"
let step3_ps = ((ts3 - tf3) - (ts2 - tf2)) * 1e12
echo "step3_ps = $&step3_ps"
let step4_ps = ((ts4 - tf4) - (ts3 - tf3)) * 1e12
echo "step4_ps = $&step4_ps"
let step5_ps = ((ts5 - tf5) - (ts4 - tf4)) * 1e12
echo "step5_ps = $&step5_ps"
let step6_ps = ((ts6 - tf6) - (ts5 - tf5)) * 1e12
echo "step6_ps = $&step6_ps"
let step7_ps = ((ts7 - tf7) - (ts6 - tf6)) * 1e12
echo "step7_ps = $&step7_ps"
let step8_ps = ((ts8 - tf8) - (ts7 - tf7)) * 1e12
echo "step8_ps = $&step8_ps"
let mean_step_ps = (ts8 - tf8) / 8 * 1e12
echo "mean_step_ps = $&mean_step_ps"
.endc
.end
