alltap, encoder RTL through d_cosim, each T loaded by a capture flop's D-pin devices

.include "$ROOT/bench/enc_load.spice"

* supplies
VDDD VDDD 0 {vdd}
VSS VSS 0 0

* clock, reset and thermometer words from the vector file, each through a kit buffer
AWORDS [clk_w rstn_w w63 w62 w61 w60 w59 w58 w57 w56 w55 w54 w53 w52 w51 w50 w49 w48 w47 w46 w45 w44 w43 w42 w41 w40 w39 w38 w37 w36 w35 w34 w33 w32 w31 w30 w29 w28 w27 w26 w25 w24 w23 w22 w21 w20 w19 w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1] words
.model words d_source input_file="$ROOT/build/cosim/enc_cosim.vec"
ADRIVE [clk_w rstn_w w63 w62 w61 w60 w59 w58 w57 w56 w55 w54 w53 w52 w51 w50 w49 w48 w47 w46 w45 w44 w43 w42 w41 w40 w39 w38 w37 w36 w35 w34 w33 w32 w31 w30 w29 w28 w27 w26 w25 w24 w23 w22 w21 w20 w19 w18 w17 w16 w15 w14 w13 w12 w11 w10 w9 w8 w7 w6 w5 w4 w3 w2 w1] [clk_s rstn_s s63 s62 s61 s60 s59 s58 s57 s56 s55 s54 s53 s52 s51 s50 s49 s48 s47 s46 s45 s44 s43 s42 s41 s40 s39 s38 s37 s36 s35 s34 s33 s32 s31 s30 s29 s28 s27 s26 s25 s24 s23 s22 s21 s20 s19 s18 s17 s16 s15 s14 s13 s12 s11 s10 s9 s8 s7 s6 s5 s4 s3 s2 s1] drive
.model drive dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
XBCLK clk_s VSS VSS VDDD VDDD CLK sky130_fd_sc_hd__buf_2
XBRST rstn_s VSS VSS VDDD VDDD RSTN sky130_fd_sc_hd__buf_2
XB1 s1 VSS VSS VDDD VDDD T1 sky130_fd_sc_hd__buf_2
XB2 s2 VSS VSS VDDD VDDD T2 sky130_fd_sc_hd__buf_2
XB3 s3 VSS VSS VDDD VDDD T3 sky130_fd_sc_hd__buf_2
XB4 s4 VSS VSS VDDD VDDD T4 sky130_fd_sc_hd__buf_2
XB5 s5 VSS VSS VDDD VDDD T5 sky130_fd_sc_hd__buf_2
XB6 s6 VSS VSS VDDD VDDD T6 sky130_fd_sc_hd__buf_2
XB7 s7 VSS VSS VDDD VDDD T7 sky130_fd_sc_hd__buf_2
XB8 s8 VSS VSS VDDD VDDD T8 sky130_fd_sc_hd__buf_2
XB9 s9 VSS VSS VDDD VDDD T9 sky130_fd_sc_hd__buf_2
XB10 s10 VSS VSS VDDD VDDD T10 sky130_fd_sc_hd__buf_2
XB11 s11 VSS VSS VDDD VDDD T11 sky130_fd_sc_hd__buf_2
XB12 s12 VSS VSS VDDD VDDD T12 sky130_fd_sc_hd__buf_2
XB13 s13 VSS VSS VDDD VDDD T13 sky130_fd_sc_hd__buf_2
XB14 s14 VSS VSS VDDD VDDD T14 sky130_fd_sc_hd__buf_2
XB15 s15 VSS VSS VDDD VDDD T15 sky130_fd_sc_hd__buf_2
XB16 s16 VSS VSS VDDD VDDD T16 sky130_fd_sc_hd__buf_2
XB17 s17 VSS VSS VDDD VDDD T17 sky130_fd_sc_hd__buf_2
XB18 s18 VSS VSS VDDD VDDD T18 sky130_fd_sc_hd__buf_2
XB19 s19 VSS VSS VDDD VDDD T19 sky130_fd_sc_hd__buf_2
XB20 s20 VSS VSS VDDD VDDD T20 sky130_fd_sc_hd__buf_2
XB21 s21 VSS VSS VDDD VDDD T21 sky130_fd_sc_hd__buf_2
XB22 s22 VSS VSS VDDD VDDD T22 sky130_fd_sc_hd__buf_2
XB23 s23 VSS VSS VDDD VDDD T23 sky130_fd_sc_hd__buf_2
XB24 s24 VSS VSS VDDD VDDD T24 sky130_fd_sc_hd__buf_2
XB25 s25 VSS VSS VDDD VDDD T25 sky130_fd_sc_hd__buf_2
XB26 s26 VSS VSS VDDD VDDD T26 sky130_fd_sc_hd__buf_2
XB27 s27 VSS VSS VDDD VDDD T27 sky130_fd_sc_hd__buf_2
XB28 s28 VSS VSS VDDD VDDD T28 sky130_fd_sc_hd__buf_2
XB29 s29 VSS VSS VDDD VDDD T29 sky130_fd_sc_hd__buf_2
XB30 s30 VSS VSS VDDD VDDD T30 sky130_fd_sc_hd__buf_2
XB31 s31 VSS VSS VDDD VDDD T31 sky130_fd_sc_hd__buf_2
XB32 s32 VSS VSS VDDD VDDD T32 sky130_fd_sc_hd__buf_2
XB33 s33 VSS VSS VDDD VDDD T33 sky130_fd_sc_hd__buf_2
XB34 s34 VSS VSS VDDD VDDD T34 sky130_fd_sc_hd__buf_2
XB35 s35 VSS VSS VDDD VDDD T35 sky130_fd_sc_hd__buf_2
XB36 s36 VSS VSS VDDD VDDD T36 sky130_fd_sc_hd__buf_2
XB37 s37 VSS VSS VDDD VDDD T37 sky130_fd_sc_hd__buf_2
XB38 s38 VSS VSS VDDD VDDD T38 sky130_fd_sc_hd__buf_2
XB39 s39 VSS VSS VDDD VDDD T39 sky130_fd_sc_hd__buf_2
XB40 s40 VSS VSS VDDD VDDD T40 sky130_fd_sc_hd__buf_2
XB41 s41 VSS VSS VDDD VDDD T41 sky130_fd_sc_hd__buf_2
XB42 s42 VSS VSS VDDD VDDD T42 sky130_fd_sc_hd__buf_2
XB43 s43 VSS VSS VDDD VDDD T43 sky130_fd_sc_hd__buf_2
XB44 s44 VSS VSS VDDD VDDD T44 sky130_fd_sc_hd__buf_2
XB45 s45 VSS VSS VDDD VDDD T45 sky130_fd_sc_hd__buf_2
XB46 s46 VSS VSS VDDD VDDD T46 sky130_fd_sc_hd__buf_2
XB47 s47 VSS VSS VDDD VDDD T47 sky130_fd_sc_hd__buf_2
XB48 s48 VSS VSS VDDD VDDD T48 sky130_fd_sc_hd__buf_2
XB49 s49 VSS VSS VDDD VDDD T49 sky130_fd_sc_hd__buf_2
XB50 s50 VSS VSS VDDD VDDD T50 sky130_fd_sc_hd__buf_2
XB51 s51 VSS VSS VDDD VDDD T51 sky130_fd_sc_hd__buf_2
XB52 s52 VSS VSS VDDD VDDD T52 sky130_fd_sc_hd__buf_2
XB53 s53 VSS VSS VDDD VDDD T53 sky130_fd_sc_hd__buf_2
XB54 s54 VSS VSS VDDD VDDD T54 sky130_fd_sc_hd__buf_2
XB55 s55 VSS VSS VDDD VDDD T55 sky130_fd_sc_hd__buf_2
XB56 s56 VSS VSS VDDD VDDD T56 sky130_fd_sc_hd__buf_2
XB57 s57 VSS VSS VDDD VDDD T57 sky130_fd_sc_hd__buf_2
XB58 s58 VSS VSS VDDD VDDD T58 sky130_fd_sc_hd__buf_2
XB59 s59 VSS VSS VDDD VDDD T59 sky130_fd_sc_hd__buf_2
XB60 s60 VSS VSS VDDD VDDD T60 sky130_fd_sc_hd__buf_2
XB61 s61 VSS VSS VDDD VDDD T61 sky130_fd_sc_hd__buf_2
XB62 s62 VSS VSS VDDD VDDD T62 sky130_fd_sc_hd__buf_2
XB63 s63 VSS VSS VDDD VDDD T63 sky130_fd_sc_hd__buf_2

* capture flop loads
XL1 T1 VDDD VSS alltap_flop_load
XL2 T2 VDDD VSS alltap_flop_load
XL3 T3 VDDD VSS alltap_flop_load
XL4 T4 VDDD VSS alltap_flop_load
XL5 T5 VDDD VSS alltap_flop_load
XL6 T6 VDDD VSS alltap_flop_load
XL7 T7 VDDD VSS alltap_flop_load
XL8 T8 VDDD VSS alltap_flop_load
XL9 T9 VDDD VSS alltap_flop_load
XL10 T10 VDDD VSS alltap_flop_load
XL11 T11 VDDD VSS alltap_flop_load
XL12 T12 VDDD VSS alltap_flop_load
XL13 T13 VDDD VSS alltap_flop_load
XL14 T14 VDDD VSS alltap_flop_load
XL15 T15 VDDD VSS alltap_flop_load
XL16 T16 VDDD VSS alltap_flop_load
XL17 T17 VDDD VSS alltap_flop_load
XL18 T18 VDDD VSS alltap_flop_load
XL19 T19 VDDD VSS alltap_flop_load
XL20 T20 VDDD VSS alltap_flop_load
XL21 T21 VDDD VSS alltap_flop_load
XL22 T22 VDDD VSS alltap_flop_load
XL23 T23 VDDD VSS alltap_flop_load
XL24 T24 VDDD VSS alltap_flop_load
XL25 T25 VDDD VSS alltap_flop_load
XL26 T26 VDDD VSS alltap_flop_load
XL27 T27 VDDD VSS alltap_flop_load
XL28 T28 VDDD VSS alltap_flop_load
XL29 T29 VDDD VSS alltap_flop_load
XL30 T30 VDDD VSS alltap_flop_load
XL31 T31 VDDD VSS alltap_flop_load
XL32 T32 VDDD VSS alltap_flop_load
XL33 T33 VDDD VSS alltap_flop_load
XL34 T34 VDDD VSS alltap_flop_load
XL35 T35 VDDD VSS alltap_flop_load
XL36 T36 VDDD VSS alltap_flop_load
XL37 T37 VDDD VSS alltap_flop_load
XL38 T38 VDDD VSS alltap_flop_load
XL39 T39 VDDD VSS alltap_flop_load
XL40 T40 VDDD VSS alltap_flop_load
XL41 T41 VDDD VSS alltap_flop_load
XL42 T42 VDDD VSS alltap_flop_load
XL43 T43 VDDD VSS alltap_flop_load
XL44 T44 VDDD VSS alltap_flop_load
XL45 T45 VDDD VSS alltap_flop_load
XL46 T46 VDDD VSS alltap_flop_load
XL47 T47 VDDD VSS alltap_flop_load
XL48 T48 VDDD VSS alltap_flop_load
XL49 T49 VDDD VSS alltap_flop_load
XL50 T50 VDDD VSS alltap_flop_load
XL51 T51 VDDD VSS alltap_flop_load
XL52 T52 VDDD VSS alltap_flop_load
XL53 T53 VDDD VSS alltap_flop_load
XL54 T54 VDDD VSS alltap_flop_load
XL55 T55 VDDD VSS alltap_flop_load
XL56 T56 VDDD VSS alltap_flop_load
XL57 T57 VDDD VSS alltap_flop_load
XL58 T58 VDDD VSS alltap_flop_load
XL59 T59 VDDD VSS alltap_flop_load
XL60 T60 VDDD VSS alltap_flop_load
XL61 T61 VDDD VSS alltap_flop_load
XL62 T62 VDDD VSS alltap_flop_load
XL63 T63 VDDD VSS alltap_flop_load

* encoder, with bridges at half the supply and 10 ps delays in place of their 1 ns default
ASENSE [CLK RSTN T63 T62 T61 T60 T59 T58 T57 T56 T55 T54 T53 T52 T51 T50 T49 T48 T47 T46 T45 T44 T43 T42 T41 T40 T39 T38 T37 T36 T35 T34 T33 T32 T31 T30 T29 T28 T27 T26 T25 T24 T23 T22 T21 T20 T19 T18 T17 T16 T15 T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1] [sense_clk sense_rstn sense_t63 sense_t62 sense_t61 sense_t60 sense_t59 sense_t58 sense_t57 sense_t56 sense_t55 sense_t54 sense_t53 sense_t52 sense_t51 sense_t50 sense_t49 sense_t48 sense_t47 sense_t46 sense_t45 sense_t44 sense_t43 sense_t42 sense_t41 sense_t40 sense_t39 sense_t38 sense_t37 sense_t36 sense_t35 sense_t34 sense_t33 sense_t32 sense_t31 sense_t30 sense_t29 sense_t28 sense_t27 sense_t26 sense_t25 sense_t24 sense_t23 sense_t22 sense_t21 sense_t20 sense_t19 sense_t18 sense_t17 sense_t16 sense_t15 sense_t14 sense_t13 sense_t12 sense_t11 sense_t10 sense_t9 sense_t8 sense_t7 sense_t6 sense_t5 sense_t4 sense_t3 sense_t2 sense_t1] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
AENC [sense_clk sense_rstn sense_t63 sense_t62 sense_t61 sense_t60 sense_t59 sense_t58 sense_t57 sense_t56 sense_t55 sense_t54 sense_t53 sense_t52 sense_t51 sense_t50 sense_t49 sense_t48 sense_t47 sense_t46 sense_t45 sense_t44 sense_t43 sense_t42 sense_t41 sense_t40 sense_t39 sense_t38 sense_t37 sense_t36 sense_t35 sense_t34 sense_t33 sense_t32 sense_t31 sense_t30 sense_t29 sense_t28 sense_t27 sense_t26 sense_t25 sense_t24 sense_t23 sense_t22 sense_t21 sense_t20 sense_t19 sense_t18 sense_t17 sense_t16 sense_t15 sense_t14 sense_t13 sense_t12 sense_t11 sense_t10 sense_t9 sense_t8 sense_t7 sense_t6 sense_t5 sense_t4 sense_t3 sense_t2 sense_t1] [code5 code4 code3 code2 code1 code0] encoder
* ngspice lowers the case of sim_args, so the compiled encoder is named relative to the run folder, whose path may hold capitals
.model encoder d_cosim simulation="ivlng" sim_args=["../alltap_enc_cosim.vvp"] delay=10p
AREAD [code5 code4 code3 code2 code1 code0] [C5 C4 C3 C2 C1 C0] read
.model read dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(C0) v(C1) v(C2) v(C3) v(C4) v(C5) v(s63) v(T63)
tran 0.1n 1.52u 0 1n
wrdata enc_cosim.txt v(C0) v(C1) v(C2) v(C3) v(C4) v(C5)
.endc

* buffer delay into one flop load
.meas tran drive_delay trig v(s63) val={vdd/2} rise=1 targ v(T63) val={vdd/2} rise=1
.end
