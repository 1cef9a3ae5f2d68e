alltap, full-scale code position at the centre of code 63, against 1.8 V and 27 C
* written by scripts/benches.py

.include "../spice/alltap_afe.spice"
.option klu method=trap

* supplies
VDDA VDDA 0 {vdd}
VDDD VDDD 0 {vdd}
VSS VSS 0 0

* reference through 100 ohm, input through 1 kohm
VREFS REFS 0 {vref}
RREF REFS VREF 100
VINS INS 0 {vref+31.5*0.009375}
RIN INS VIN 1k

* clock and power-down through kit buffers
VCLKS CLKS 0 PULSE(0 {vdd} 20n 100p 100p 50n 100n)
XCLKB CLKS VSS VSS VDDD VDDD CLK sky130_fd_sc_hd__buf_2
VPDS PDS 0 0
XPDB PDS VSS VSS VDDD VDDD PD sky130_fd_sc_hd__buf_2

XAFE VDDA VDDD VSS VIN VREF CLK PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 alltap_afe

* the start latch can hold either state with PD low, and a nodeset alone left it at its midpoint or let
* the operating point fail, so it is held disarmed there, as just after a release: START low, cells reset
.ic v(xafe.xctl.armed)=0

* capture register
XF1 CLK T1 VSS VSS VDDD VDDD Q1 sky130_fd_sc_hd__dfxtp_1
XF2 CLK T2 VSS VSS VDDD VDDD Q2 sky130_fd_sc_hd__dfxtp_1
XF3 CLK T3 VSS VSS VDDD VDDD Q3 sky130_fd_sc_hd__dfxtp_1
XF4 CLK T4 VSS VSS VDDD VDDD Q4 sky130_fd_sc_hd__dfxtp_1
XF5 CLK T5 VSS VSS VDDD VDDD Q5 sky130_fd_sc_hd__dfxtp_1
XF6 CLK T6 VSS VSS VDDD VDDD Q6 sky130_fd_sc_hd__dfxtp_1
XF7 CLK T7 VSS VSS VDDD VDDD Q7 sky130_fd_sc_hd__dfxtp_1
XF8 CLK T8 VSS VSS VDDD VDDD Q8 sky130_fd_sc_hd__dfxtp_1
XF9 CLK T9 VSS VSS VDDD VDDD Q9 sky130_fd_sc_hd__dfxtp_1
XF10 CLK T10 VSS VSS VDDD VDDD Q10 sky130_fd_sc_hd__dfxtp_1
XF11 CLK T11 VSS VSS VDDD VDDD Q11 sky130_fd_sc_hd__dfxtp_1
XF12 CLK T12 VSS VSS VDDD VDDD Q12 sky130_fd_sc_hd__dfxtp_1
XF13 CLK T13 VSS VSS VDDD VDDD Q13 sky130_fd_sc_hd__dfxtp_1
XF14 CLK T14 VSS VSS VDDD VDDD Q14 sky130_fd_sc_hd__dfxtp_1
XF15 CLK T15 VSS VSS VDDD VDDD Q15 sky130_fd_sc_hd__dfxtp_1
XF16 CLK T16 VSS VSS VDDD VDDD Q16 sky130_fd_sc_hd__dfxtp_1
XF17 CLK T17 VSS VSS VDDD VDDD Q17 sky130_fd_sc_hd__dfxtp_1
XF18 CLK T18 VSS VSS VDDD VDDD Q18 sky130_fd_sc_hd__dfxtp_1
XF19 CLK T19 VSS VSS VDDD VDDD Q19 sky130_fd_sc_hd__dfxtp_1
XF20 CLK T20 VSS VSS VDDD VDDD Q20 sky130_fd_sc_hd__dfxtp_1
XF21 CLK T21 VSS VSS VDDD VDDD Q21 sky130_fd_sc_hd__dfxtp_1
XF22 CLK T22 VSS VSS VDDD VDDD Q22 sky130_fd_sc_hd__dfxtp_1
XF23 CLK T23 VSS VSS VDDD VDDD Q23 sky130_fd_sc_hd__dfxtp_1
XF24 CLK T24 VSS VSS VDDD VDDD Q24 sky130_fd_sc_hd__dfxtp_1
XF25 CLK T25 VSS VSS VDDD VDDD Q25 sky130_fd_sc_hd__dfxtp_1
XF26 CLK T26 VSS VSS VDDD VDDD Q26 sky130_fd_sc_hd__dfxtp_1
XF27 CLK T27 VSS VSS VDDD VDDD Q27 sky130_fd_sc_hd__dfxtp_1
XF28 CLK T28 VSS VSS VDDD VDDD Q28 sky130_fd_sc_hd__dfxtp_1
XF29 CLK T29 VSS VSS VDDD VDDD Q29 sky130_fd_sc_hd__dfxtp_1
XF30 CLK T30 VSS VSS VDDD VDDD Q30 sky130_fd_sc_hd__dfxtp_1
XF31 CLK T31 VSS VSS VDDD VDDD Q31 sky130_fd_sc_hd__dfxtp_1
XF32 CLK T32 VSS VSS VDDD VDDD Q32 sky130_fd_sc_hd__dfxtp_1
XF33 CLK T33 VSS VSS VDDD VDDD Q33 sky130_fd_sc_hd__dfxtp_1
XF34 CLK T34 VSS VSS VDDD VDDD Q34 sky130_fd_sc_hd__dfxtp_1
XF35 CLK T35 VSS VSS VDDD VDDD Q35 sky130_fd_sc_hd__dfxtp_1
XF36 CLK T36 VSS VSS VDDD VDDD Q36 sky130_fd_sc_hd__dfxtp_1
XF37 CLK T37 VSS VSS VDDD VDDD Q37 sky130_fd_sc_hd__dfxtp_1
XF38 CLK T38 VSS VSS VDDD VDDD Q38 sky130_fd_sc_hd__dfxtp_1
XF39 CLK T39 VSS VSS VDDD VDDD Q39 sky130_fd_sc_hd__dfxtp_1
XF40 CLK T40 VSS VSS VDDD VDDD Q40 sky130_fd_sc_hd__dfxtp_1
XF41 CLK T41 VSS VSS VDDD VDDD Q41 sky130_fd_sc_hd__dfxtp_1
XF42 CLK T42 VSS VSS VDDD VDDD Q42 sky130_fd_sc_hd__dfxtp_1
XF43 CLK T43 VSS VSS VDDD VDDD Q43 sky130_fd_sc_hd__dfxtp_1
XF44 CLK T44 VSS VSS VDDD VDDD Q44 sky130_fd_sc_hd__dfxtp_1
XF45 CLK T45 VSS VSS VDDD VDDD Q45 sky130_fd_sc_hd__dfxtp_1
XF46 CLK T46 VSS VSS VDDD VDDD Q46 sky130_fd_sc_hd__dfxtp_1
XF47 CLK T47 VSS VSS VDDD VDDD Q47 sky130_fd_sc_hd__dfxtp_1
XF48 CLK T48 VSS VSS VDDD VDDD Q48 sky130_fd_sc_hd__dfxtp_1
XF49 CLK T49 VSS VSS VDDD VDDD Q49 sky130_fd_sc_hd__dfxtp_1
XF50 CLK T50 VSS VSS VDDD VDDD Q50 sky130_fd_sc_hd__dfxtp_1
XF51 CLK T51 VSS VSS VDDD VDDD Q51 sky130_fd_sc_hd__dfxtp_1
XF52 CLK T52 VSS VSS VDDD VDDD Q52 sky130_fd_sc_hd__dfxtp_1
XF53 CLK T53 VSS VSS VDDD VDDD Q53 sky130_fd_sc_hd__dfxtp_1
XF54 CLK T54 VSS VSS VDDD VDDD Q54 sky130_fd_sc_hd__dfxtp_1
XF55 CLK T55 VSS VSS VDDD VDDD Q55 sky130_fd_sc_hd__dfxtp_1
XF56 CLK T56 VSS VSS VDDD VDDD Q56 sky130_fd_sc_hd__dfxtp_1
XF57 CLK T57 VSS VSS VDDD VDDD Q57 sky130_fd_sc_hd__dfxtp_1
XF58 CLK T58 VSS VSS VDDD VDDD Q58 sky130_fd_sc_hd__dfxtp_1
XF59 CLK T59 VSS VSS VDDD VDDD Q59 sky130_fd_sc_hd__dfxtp_1
XF60 CLK T60 VSS VSS VDDD VDDD Q60 sky130_fd_sc_hd__dfxtp_1
XF61 CLK T61 VSS VSS VDDD VDDD Q61 sky130_fd_sc_hd__dfxtp_1
XF62 CLK T62 VSS VSS VDDD VDDD Q62 sky130_fd_sc_hd__dfxtp_1
XF63 CLK T63 VSS VSS VDDD VDDD Q63 sky130_fd_sc_hd__dfxtp_1

.control
set num_threads=1
save v(clk) v(vdda) v(xafe.outi) v(xafe.outr) v(xafe.xtdc.is31) v(xafe.xtdc.if31) v(xafe.xtdc.rs31) v(xafe.xtdc.rf31) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(q16) v(q17) v(q18) v(q19) v(q20) v(q21) v(q22) v(q23) v(q24) v(q25) v(q26) v(q27) v(q28) v(q29) v(q30) v(q31) v(q32) v(q33) v(q34) v(q35) v(q36) v(q37) v(q38) v(q39) v(q40) v(q41) v(q42) v(q43) v(q44) v(q45) v(q46) v(q47) v(q48) v(q49) v(q50) v(q51) v(q52) v(q53) v(q54) v(q55) v(q56) v(q57) v(q58) v(q59) v(q60) v(q61) v(q62) v(q63)

* the row's supply and temperature
tran 5p 130n 0 5p
meas tran vddv find v(vdda) at=1n
let h = vddv / 2
let qsum = (v(q1) gt h) + (v(q2) gt h) + (v(q3) gt h) + (v(q4) gt h) + (v(q5) gt h) + (v(q6) gt h) + (v(q7) gt h) + (v(q8) gt h) + (v(q9) gt h) + (v(q10) gt h) + (v(q11) gt h) + (v(q12) gt h) + (v(q13) gt h) + (v(q14) gt h) + (v(q15) gt h) + (v(q16) gt h) + (v(q17) gt h) + (v(q18) gt h) + (v(q19) gt h) + (v(q20) gt h) + (v(q21) gt h) + (v(q22) gt h) + (v(q23) gt h) + (v(q24) gt h) + (v(q25) gt h) + (v(q26) gt h) + (v(q27) gt h) + (v(q28) gt h) + (v(q29) gt h) + (v(q30) gt h) + (v(q31) gt h) + (v(q32) gt h) + (v(q33) gt h) + (v(q34) gt h) + (v(q35) gt h) + (v(q36) gt h) + (v(q37) gt h) + (v(q38) gt h) + (v(q39) gt h) + (v(q40) gt h) + (v(q41) gt h) + (v(q42) gt h) + (v(q43) gt h) + (v(q44) gt h) + (v(q45) gt h) + (v(q46) gt h) + (v(q47) gt h) + (v(q48) gt h) + (v(q49) gt h) + (v(q50) gt h) + (v(q51) gt h) + (v(q52) gt h) + (v(q53) gt h) + (v(q54) gt h) + (v(q55) gt h) + (v(q56) gt h) + (v(q57) gt h) + (v(q58) gt h) + (v(q59) gt h) + (v(q60) gt h) + (v(q61) gt h) + (v(q62) gt h) + (v(q63) gt h)
meas tran code find qsum at=125n
meas tran e0 when v(xafe.outi)=$&h rise=1 from=20n to=120n
meas tran e1 when v(xafe.outr)=$&h rise=1 from=20n to=120n
meas tran e2 when v(xafe.xtdc.is31)=$&h rise=1 from=20n to=120n
meas tran e3 when v(xafe.xtdc.if31)=$&h rise=1 from=20n to=120n
meas tran e4 when v(xafe.xtdc.rs31)=$&h rise=1 from=20n to=120n
meas tran e5 when v(xafe.xtdc.rf31)=$&h rise=1 from=20n to=120n
echo "edges row $&code $&e0 $&e1 $&e2 $&e3 $&e4 $&e5"
destroy all

* 1.8 V and 27 C, same process and sample
option temp=27
alter VDDA dc=1.8
alter VDDD dc=1.8
alter @VCLKS[pulse] = [ 0 1.8 20n 100p 100p 50n 100n ]
tran 5p 130n 0 5p
meas tran vddv find v(vdda) at=1n
let h = vddv / 2
let qsum = (v(q1) gt h) + (v(q2) gt h) + (v(q3) gt h) + (v(q4) gt h) + (v(q5) gt h) + (v(q6) gt h) + (v(q7) gt h) + (v(q8) gt h) + (v(q9) gt h) + (v(q10) gt h) + (v(q11) gt h) + (v(q12) gt h) + (v(q13) gt h) + (v(q14) gt h) + (v(q15) gt h) + (v(q16) gt h) + (v(q17) gt h) + (v(q18) gt h) + (v(q19) gt h) + (v(q20) gt h) + (v(q21) gt h) + (v(q22) gt h) + (v(q23) gt h) + (v(q24) gt h) + (v(q25) gt h) + (v(q26) gt h) + (v(q27) gt h) + (v(q28) gt h) + (v(q29) gt h) + (v(q30) gt h) + (v(q31) gt h) + (v(q32) gt h) + (v(q33) gt h) + (v(q34) gt h) + (v(q35) gt h) + (v(q36) gt h) + (v(q37) gt h) + (v(q38) gt h) + (v(q39) gt h) + (v(q40) gt h) + (v(q41) gt h) + (v(q42) gt h) + (v(q43) gt h) + (v(q44) gt h) + (v(q45) gt h) + (v(q46) gt h) + (v(q47) gt h) + (v(q48) gt h) + (v(q49) gt h) + (v(q50) gt h) + (v(q51) gt h) + (v(q52) gt h) + (v(q53) gt h) + (v(q54) gt h) + (v(q55) gt h) + (v(q56) gt h) + (v(q57) gt h) + (v(q58) gt h) + (v(q59) gt h) + (v(q60) gt h) + (v(q61) gt h) + (v(q62) gt h) + (v(q63) gt h)
meas tran code find qsum at=125n
meas tran e0 when v(xafe.outi)=$&h rise=1 from=20n to=120n
meas tran e1 when v(xafe.outr)=$&h rise=1 from=20n to=120n
meas tran e2 when v(xafe.xtdc.is31)=$&h rise=1 from=20n to=120n
meas tran e3 when v(xafe.xtdc.if31)=$&h rise=1 from=20n to=120n
meas tran e4 when v(xafe.xtdc.rs31)=$&h rise=1 from=20n to=120n
meas tran e5 when v(xafe.xtdc.rf31)=$&h rise=1 from=20n to=120n
echo "edges nominal $&code $&e0 $&e1 $&e2 $&e3 $&e4 $&e5"
.endc
.end
