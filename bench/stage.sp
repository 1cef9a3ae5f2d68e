alltap, Vernier stage mismatch: a kicked and a plain chain from one edge, eight taps with their arbiters
* written by scripts/benches.py

.include "../spice/alltap_vdc.spice"
.include "../spice/alltap_arb.spice"
.option klu

* supplies, reference and bias
VDDA VDDA 0 {vdd}
VSS VSS 0 0
VREF VREF 0 {vref}
VRST RST 0 PULSE({vdd} 0 1n 100p 100p 100n 200n)
XBIAS VDDA VSS VSS NB NBC NBU alltap_bias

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

* chain S, kicked
XS1 VDDA VSS IN S1 VREF NBU NBC SK1 RSTB alltap_vdc
XS1AN SJ1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1AP SJ1 IN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS1BN SK1 SJ1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1BP SK1 SJ1 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWS1 S1 VSS 2f
XS2 VDDA VSS S1 S2 VREF NBU NBC SK2 RSTB alltap_vdc
XS2AN SJ2 S1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2AP SJ2 S1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS2BN SK2 SJ2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2BP SK2 SJ2 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWS2 S2 VSS 2f
XS3 VDDA VSS S2 S3 VREF NBU NBC SK3 RSTB alltap_vdc
XS3AN SJ3 S2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3AP SJ3 S2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS3BN SK3 SJ3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3BP SK3 SJ3 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWS3 S3 VSS 2f
XS4 VDDA VSS S3 S4 VREF NBU NBC SK4 RSTB alltap_vdc
XS4AN SJ4 S3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4AP SJ4 S3 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS4BN SK4 SJ4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4BP SK4 SJ4 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWS4 S4 VSS 2f
XS5 VDDA VSS S4 S5 VREF NBU NBC SK5 RSTB alltap_vdc
XS5AN SJ5 S4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS5AP SJ5 S4 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS5BN SK5 SJ5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS5BP SK5 SJ5 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWS5 S5 VSS 2f
XS6 VDDA VSS S5 S6 VREF NBU NBC SK6 RSTB alltap_vdc
XS6AN SJ6 S5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS6AP SJ6 S5 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS6BN SK6 SJ6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS6BP SK6 SJ6 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWS6 S6 VSS 2f
XS7 VDDA VSS S6 S7 VREF NBU NBC SK7 RSTB alltap_vdc
XS7AN SJ7 S6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS7AP SJ7 S6 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS7BN SK7 SJ7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS7BP SK7 SJ7 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWS7 S7 VSS 2f
XS8 VDDA VSS S7 S8 VREF NBU NBC SK8 RSTB alltap_vdc
XS8AN SJ8 S7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS8AP SJ8 S7 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS8BN SK8 SJ8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS8BP SK8 SJ8 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWS8 S8 VSS 2f
XS9 VDDA VSS S8 S9 VREF NBU NBC SK9 RSTB alltap_vdc
XS9AN SJ9 S8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS9AP SJ9 S8 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS9BN SK9 SJ9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS9BP SK9 SJ9 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWS9 S9 VSS 2f

* chain F, plain
XF1 VDDA VSS IN F1 VREF NBU NBC VSS RSTB alltap_vdc
XF1AN FJ1 IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF1AP FJ1 IN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XF1BN FK1 FJ1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF1BP FK1 FJ1 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWF1 F1 VSS 2f
XF2 VDDA VSS F1 F2 VREF NBU NBC VSS RSTB alltap_vdc
XF2AN FJ2 F1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF2AP FJ2 F1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XF2BN FK2 FJ2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF2BP FK2 FJ2 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWF2 F2 VSS 2f
XF3 VDDA VSS F2 F3 VREF NBU NBC VSS RSTB alltap_vdc
XF3AN FJ3 F2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF3AP FJ3 F2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XF3BN FK3 FJ3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF3BP FK3 FJ3 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWF3 F3 VSS 2f
XF4 VDDA VSS F3 F4 VREF NBU NBC VSS RSTB alltap_vdc
XF4AN FJ4 F3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF4AP FJ4 F3 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XF4BN FK4 FJ4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF4BP FK4 FJ4 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWF4 F4 VSS 2f
XF5 VDDA VSS F4 F5 VREF NBU NBC VSS RSTB alltap_vdc
XF5AN FJ5 F4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF5AP FJ5 F4 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XF5BN FK5 FJ5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF5BP FK5 FJ5 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWF5 F5 VSS 2f
XF6 VDDA VSS F5 F6 VREF NBU NBC VSS RSTB alltap_vdc
XF6AN FJ6 F5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF6AP FJ6 F5 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XF6BN FK6 FJ6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF6BP FK6 FJ6 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWF6 F6 VSS 2f
XF7 VDDA VSS F6 F7 VREF NBU NBC VSS RSTB alltap_vdc
XF7AN FJ7 F6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF7AP FJ7 F6 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XF7BN FK7 FJ7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF7BP FK7 FJ7 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWF7 F7 VSS 2f
XF8 VDDA VSS F7 F8 VREF NBU NBC VSS RSTB alltap_vdc
XF8AN FJ8 F7 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF8AP FJ8 F7 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XF8BN FK8 FJ8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF8BP FK8 FJ8 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWF8 F8 VSS 2f
XF9 VDDA VSS F8 F9 VREF NBU NBC VSS RSTB alltap_vdc
XF9AN FJ9 F8 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF9AP FJ9 F8 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XF9BN FK9 FJ9 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF9BP FK9 FJ9 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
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
