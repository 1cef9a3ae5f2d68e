alltap, LSB from a line cell's delay gain between codes 2 and 61 and the Vernier step at VREF
* written by scripts/benches.py

.include "../spice/alltap_vdc.spice"
.option klu

* supplies, reference and bias
VDDA VDDA 0 {vdd}
VSS VSS 0 0
VREF VREF 0 {vref}
VRST RST 0 PULSE({vdd} 0 1n 100p 100p 100n 200n)
XBIAS VDDA VSS VSS NB NBC NBU alltap_bias

* buffered start edges
VEDGE EDGE 0 PULSE(0 {vdd} 4n 50p 50p 40n 80n)
XEDGEN EDGEB EDGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEDGEP EDGEB EDGE VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XINN IN EDGEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINP IN EDGEB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XINCN INC EDGEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XINCP INC EDGEB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* line cell with its kick driver, loaded by a second cell
VVC VC 0 {vref+-29.5*0.009375}
XLKAN KB IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLKAP KB IN VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLKBN K KB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLKBP K KB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XL1 VDDA VSS IN OUT VC NB NBC K VDDA alltap_vdc
XL2 VDDA VSS OUT OUT2 VC NB NBC VSS VDDA alltap_vdc

* chain reset, low while RST is high
XRBN RSTB RST VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRBP RSTB RST VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
CWRSTB RSTB VSS 60f

* chain S, kicked
XS1 VDDA VSS INC S1 VREF NBU NBC SK1 RSTB alltap_vdc
XS1AN SJ1 INC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1AP SJ1 INC VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XS1BN SK1 SJ1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1BP SK1 SJ1 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWS1 S1 VSS 2f

* chain F, plain
XF1 VDDA VSS INC F1 VREF NBU NBC VSS RSTB alltap_vdc
XF1AN FJ1 INC VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF1AP FJ1 INC VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XF1BN FK1 FJ1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XF1BP FK1 FJ1 VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
CWF1 F1 VSS 2f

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
