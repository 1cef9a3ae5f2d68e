alltap, track-and-hold tracking error at 0.7, 1.0 and 1.3 V with the input line as its load

.include "../spice/alltap_core.spice"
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

* track-and-hold pair and the lines that load them
XBIAS VDDA VSS PD NB NBC alltap_bias
XCTL VDDD VSS CLK PD CK CKB START RST alltap_ctl
* clock wire estimate, as in alltap_afe
CWCK CK VSS 80f
CWCKB CKB VSS 80f
XTHI VDDA VSS VIN VH CK CKB alltap_th
XTHR VDDA VSS VREF VHR CK CKB alltap_th
XCORE VDDA VSS START VH VHR NB NBC OUTI OUTR alltap_core

* the arbiters on the reset line
CRST RST VSS 250f

* the first chain cells and arbiter 32 on each line output
COI OUTI VSS 12f
COR OUTR VSS 12f

* start latch disarmed at the operating point, as just after a power-down release
.ic v(xctl.armed)=0

.control
set num_threads=1
save v(vh) v(vhr) v(ck) v(vdda) v(refs)

* second track pulse, after a conversion has left every X node discharged
let worst = 0
foreach vin 0.7 1.0 1.3
  alter VINS dc = $vin
  tran 40p 160n 0 40p
  meas tran vddv find v(vdda) at=1n
  let h = vddv / 2
  meas tran tend when v(ck)=$&h fall=2
  let tread = tend + 1n
  meas tran held find v(vh) at=$&tread
  meas tran vr find v(refs) at=1n
  meas tran heldr find v(vhr) at=$&tread
  let errin = abs(held - $vin) / 0.009375
  let errref = abs(heldr - vr) / 0.009375
  echo "track $vin $&held $&heldr"
  if errin > worst
    let worst = errin
  end
  if errref > worst
    let worst = errref
  end
end
echo "err_lsb = $&worst"
.endc
.end
