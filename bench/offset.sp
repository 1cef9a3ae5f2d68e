alltap, input-referred offset of the mid-scale path by bisection of the 31 to 32 transition

.include "../spice/alltap_core.spice"
.include "../spice/alltap_arb.spice"
.option klu method=trap

* supplies
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}
VSS VSS 0 0

* reference through 100 ohm, input through 1 kohm
VREFS REFS 0 {vref}
RREF REFS VREF 100
VINS INS 0 {vref}
RIN INS VIN 1k

* clock and power-down through kit buffers
VCLKS CLKS 0 PULSE(0 {vdd} 20n 100p 100p 50n 100n)
XCLKB CLKS VSS VSS VDDD VDDD CLK sky130_fd_sc_hd__buf_2
VPDS PDS 0 0
XPDB PDS VSS VSS VDDD VDDD PD sky130_fd_sc_hd__buf_2

* mid-scale path
XBIAS VDDA VSS PD NB NBC NBU alltap_bias
XCTL VDDD VSS CLK PD CK CKB START RST alltap_ctl
* clock wire estimate, as in alltap_afe
CWCK CK VSS 80f
CWCKB CKB VSS 80f
XTHI VDDA VSS VIN VH CK CKB alltap_th
XTHR VDDA VSS VREF VHR CK CKB alltap_th
XCORE VDDA VSS START VH VHR NB NBC OUTI OUTR alltap_core
XA32 VDDA VSS OUTR OUTI RST T32 alltap_arb
XF32 CLK T32 VSS VSS VDDD VDDD Q32 sky130_fd_sc_hd__dfxtp_1

* first cell of each chain as the line load, slow chains with their kick
XRS1 VDDA VSS OUTR RS1 VREF NBU NBC RSK alltap_vdc
XRF1 VDDA VSS OUTR RF1 VREF NBU NBC VSS alltap_vdc
XIS1 VDDA VSS OUTI IS1 VREF NBU NBC ISK alltap_vdc
XIF1 VDDA VSS OUTI IF1 VREF NBU NBC VSS alltap_vdc
XRSAN RSJ OUTR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSAP RSJ OUTR VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRSBN RSK RSJ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSBP RSK RSJ VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XRFAN RFJ OUTR VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRFAP RFJ OUTR VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XRFBN RFK RFJ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRFBP RFK RFJ VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XISAN ISJ OUTI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XISAP ISJ OUTI VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XISBN ISK ISJ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XISBP ISK ISJ VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XIFAN IFJ OUTI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIFAP IFJ OUTI VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIFBN IFK IFJ VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIFBP IFK IFJ VREF VREF sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58

* the arbiters of the other 62 stages on the reset line
CRST RST VSS 120f

* start latch disarmed at the operating point, as just after a power-down release
.ic v(xctl.armed)=0

.control
set num_threads=1
save v(q32) v(vdda) v(refs)

* bisection between -8 and +8 LSB, eight conversions
let low = -8
let high = 8
let step = 0
while step < 8
  let mid = (low + high) / 2
  let vin = 1.0 + mid * 0.009375
  alter VINS dc = $&vin
  tran 40p 130n 0 40p
  meas tran vddv find v(vdda) at=1n
  meas tran vref find v(refs) at=1n
  meas tran q find v(q32) at=125n
  if q > vddv / 2
    let high = mid
  else
    let low = mid
  end
  let step = step + 1
end
let vos_lsb = (low + high) / 2 + (1.0 - vref) / 0.009375
echo "vos_lsb = $&vos_lsb"
.endc
.end
