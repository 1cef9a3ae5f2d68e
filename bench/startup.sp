alltap bias start-up from a supply ramp and from power-down release

.include "../spice/alltap_bias.spice"

.param tramp=20u trel=100u pdhigh=0

* supplies
VSUP VDDA 0 PWL(0 0 {tramp} {vdd})
VGND VSS 0 0
VPD PDIN 0 PWL(0 0 {tramp} {pdhigh*vdd} {trel} {pdhigh*vdd} {trel+1n} 0)
RPD PDIN PD 1k
VDRAIN DL 0 0.9

XDUT VDDA VSS PD NB NBC alltap_bias

* starving stack of one delay cell, XMS and XMC as in alltap_vdc
.subckt cell_stack D G GC VSS
XMS S G VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.74 ps=20.61
XMC D GC S VSS sky130_fd_pr__nfet_01v8 w=1 l=0.3 nf=2 ad=0.145 as=0.29 pd=1.29 ps=2.58
.ends

* line stages
XL1 DL NB NBC VSS cell_stack
XL2 DL NB NBC VSS cell_stack
XL3 DL NB NBC VSS cell_stack
XL4 DL NB NBC VSS cell_stack
XL5 DL NB NBC VSS cell_stack
XL6 DL NB NBC VSS cell_stack
XL7 DL NB NBC VSS cell_stack
XL8 DL NB NBC VSS cell_stack
XL9 DL NB NBC VSS cell_stack
XL10 DL NB NBC VSS cell_stack
XL11 DL NB NBC VSS cell_stack
XL12 DL NB NBC VSS cell_stack
XL13 DL NB NBC VSS cell_stack
XL14 DL NB NBC VSS cell_stack
XL15 DL NB NBC VSS cell_stack
XL16 DL NB NBC VSS cell_stack
XL17 DL NB NBC VSS cell_stack
XL18 DL NB NBC VSS cell_stack
XL19 DL NB NBC VSS cell_stack
XL20 DL NB NBC VSS cell_stack
XL21 DL NB NBC VSS cell_stack
XL22 DL NB NBC VSS cell_stack
XL23 DL NB NBC VSS cell_stack
XL24 DL NB NBC VSS cell_stack

* chain cells
XT1 DL NB NBC VSS cell_stack
XT2 DL NB NBC VSS cell_stack
XT3 DL NB NBC VSS cell_stack
XT4 DL NB NBC VSS cell_stack
XT5 DL NB NBC VSS cell_stack
XT6 DL NB NBC VSS cell_stack
XT7 DL NB NBC VSS cell_stack
XT8 DL NB NBC VSS cell_stack
XT9 DL NB NBC VSS cell_stack
XT10 DL NB NBC VSS cell_stack
XT11 DL NB NBC VSS cell_stack
XT12 DL NB NBC VSS cell_stack
XT13 DL NB NBC VSS cell_stack
XT14 DL NB NBC VSS cell_stack
XT15 DL NB NBC VSS cell_stack
XT16 DL NB NBC VSS cell_stack
XT17 DL NB NBC VSS cell_stack
XT18 DL NB NBC VSS cell_stack
XT19 DL NB NBC VSS cell_stack
XT20 DL NB NBC VSS cell_stack
XT21 DL NB NBC VSS cell_stack
XT22 DL NB NBC VSS cell_stack
XT23 DL NB NBC VSS cell_stack
XT24 DL NB NBC VSS cell_stack
XT25 DL NB NBC VSS cell_stack
XT26 DL NB NBC VSS cell_stack
XT27 DL NB NBC VSS cell_stack
XT28 DL NB NBC VSS cell_stack
XT29 DL NB NBC VSS cell_stack
XT30 DL NB NBC VSS cell_stack
XT31 DL NB NBC VSS cell_stack
XT32 DL NB NBC VSS cell_stack
XT33 DL NB NBC VSS cell_stack
XT34 DL NB NBC VSS cell_stack
XT35 DL NB NBC VSS cell_stack
XT36 DL NB NBC VSS cell_stack
XT37 DL NB NBC VSS cell_stack
XT38 DL NB NBC VSS cell_stack
XT39 DL NB NBC VSS cell_stack
XT40 DL NB NBC VSS cell_stack
XT41 DL NB NBC VSS cell_stack
XT42 DL NB NBC VSS cell_stack
XT43 DL NB NBC VSS cell_stack
XT44 DL NB NBC VSS cell_stack
XT45 DL NB NBC VSS cell_stack
XT46 DL NB NBC VSS cell_stack
XT47 DL NB NBC VSS cell_stack
XT48 DL NB NBC VSS cell_stack
XT49 DL NB NBC VSS cell_stack
XT50 DL NB NBC VSS cell_stack
XT51 DL NB NBC VSS cell_stack
XT52 DL NB NBC VSS cell_stack
XT53 DL NB NBC VSS cell_stack
XT54 DL NB NBC VSS cell_stack
XT55 DL NB NBC VSS cell_stack
XT56 DL NB NBC VSS cell_stack
XT57 DL NB NBC VSS cell_stack
XT58 DL NB NBC VSS cell_stack
XT59 DL NB NBC VSS cell_stack
XT60 DL NB NBC VSS cell_stack
XT61 DL NB NBC VSS cell_stack
XT62 DL NB NBC VSS cell_stack
XT63 DL NB NBC VSS cell_stack
XT64 DL NB NBC VSS cell_stack
XT65 DL NB NBC VSS cell_stack
XT66 DL NB NBC VSS cell_stack
XT67 DL NB NBC VSS cell_stack
XT68 DL NB NBC VSS cell_stack
XT69 DL NB NBC VSS cell_stack
XT70 DL NB NBC VSS cell_stack
XT71 DL NB NBC VSS cell_stack
XT72 DL NB NBC VSS cell_stack
XT73 DL NB NBC VSS cell_stack
XT74 DL NB NBC VSS cell_stack
XT75 DL NB NBC VSS cell_stack
XT76 DL NB NBC VSS cell_stack
XT77 DL NB NBC VSS cell_stack
XT78 DL NB NBC VSS cell_stack
XT79 DL NB NBC VSS cell_stack
XT80 DL NB NBC VSS cell_stack
XT81 DL NB NBC VSS cell_stack
XT82 DL NB NBC VSS cell_stack
XT83 DL NB NBC VSS cell_stack
XT84 DL NB NBC VSS cell_stack
XT85 DL NB NBC VSS cell_stack
XT86 DL NB NBC VSS cell_stack
XT87 DL NB NBC VSS cell_stack
XT88 DL NB NBC VSS cell_stack
XT89 DL NB NBC VSS cell_stack
XT90 DL NB NBC VSS cell_stack
XT91 DL NB NBC VSS cell_stack
XT92 DL NB NBC VSS cell_stack
XT93 DL NB NBC VSS cell_stack
XT94 DL NB NBC VSS cell_stack
XT95 DL NB NBC VSS cell_stack
XT96 DL NB NBC VSS cell_stack
XT97 DL NB NBC VSS cell_stack
XT98 DL NB NBC VSS cell_stack
XT99 DL NB NBC VSS cell_stack
XT100 DL NB NBC VSS cell_stack
XT101 DL NB NBC VSS cell_stack
XT102 DL NB NBC VSS cell_stack
XT103 DL NB NBC VSS cell_stack
XT104 DL NB NBC VSS cell_stack
XT105 DL NB NBC VSS cell_stack
XT106 DL NB NBC VSS cell_stack
XT107 DL NB NBC VSS cell_stack
XT108 DL NB NBC VSS cell_stack
XT109 DL NB NBC VSS cell_stack
XT110 DL NB NBC VSS cell_stack
XT111 DL NB NBC VSS cell_stack
XT112 DL NB NBC VSS cell_stack
XT113 DL NB NBC VSS cell_stack
XT114 DL NB NBC VSS cell_stack
XT115 DL NB NBC VSS cell_stack
XT116 DL NB NBC VSS cell_stack
XT117 DL NB NBC VSS cell_stack
XT118 DL NB NBC VSS cell_stack
XT119 DL NB NBC VSS cell_stack
XT120 DL NB NBC VSS cell_stack
XT121 DL NB NBC VSS cell_stack
XT122 DL NB NBC VSS cell_stack
XT123 DL NB NBC VSS cell_stack
XT124 DL NB NBC VSS cell_stack

* end dummies
XE1 DL NB NBC VSS cell_stack
XE2 DL NB NBC VSS cell_stack

.control
set num_threads=1
save v(vdda) v(nb) v(nbc)

* ramp case
tran 10n 25u 0 20n
let last = length(time) - 1
let above = v(vdda) ge 1.6199
let t0 = vecmin(time + 1 - above)
let tlate = 0
foreach node nb nbc
  let final = v($node)[last]
  let outside = abs(v($node) - final) gt 0.01*abs(final)
  let tnode = vecmax(time*outside)
  if final lt 0.1
    let tnode = time[last]
  end
  if tnode gt tlate
    let tlate = tnode
  end
end
let tramp = tlate - t0
set ramp_delay = "$&tramp"

* power-down release case
alterparam tramp=0.1u
alterparam trel=1u
alterparam pdhigh=1
reset
tran 5n 5u 0 10n
let last = length(time) - 1
let tlate = 0
foreach node nb nbc
  let final = v($node)[last]
  let outside = abs(v($node) - final) gt 0.01*abs(final)
  let tnode = vecmax(time*outside)
  if final lt 0.1
    let tnode = time[last]
  end
  if tnode gt tlate
    let tlate = tnode
  end
end
let trelease = tlate - 1u

let tstart = $ramp_delay
if trelease gt tstart
  let tstart = trelease
end
if tstart lt 0
  let tstart = 0
end
let tstart_us = tstart*1e6
echo "t_start_us = $&tstart_us"
.endc
.end
