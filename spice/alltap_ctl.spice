* alltap_ctl track, reset and start timing

.subckt alltap_ctl VDDD VSS CLK PD CK CKB START RST

* clock gating
* pd reaches the gate only while clk is low. a pd edge while clk is high therefore never shortens the chain input, and no runt track pulse can form.
XPDL PD CLK VSS VSS VDDD VDDD PDL sky130_fd_sc_hd__dlxtn_1
XGATE PDL CLK VSS VSS VDDD VDDD CLKG sky130_fd_sc_hd__and2b_1

* track one-shot
XOS0 CLKG VSS VSS VDDD VDDD OS1 sky130_fd_sc_hd__clkdlybuf4s50_1 $ 0.37 ns a stage at tt, 37 stages for 14 ns
XOS1 OS1 VSS VSS VDDD VDDD OS2 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS2 OS2 VSS VSS VDDD VDDD OS3 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS3 OS3 VSS VSS VDDD VDDD OS4 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS4 OS4 VSS VSS VDDD VDDD OS5 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS5 OS5 VSS VSS VDDD VDDD OS6 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS6 OS6 VSS VSS VDDD VDDD OS7 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS7 OS7 VSS VSS VDDD VDDD OS8 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS8 OS8 VSS VSS VDDD VDDD OS9 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS9 OS9 VSS VSS VDDD VDDD OS10 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS10 OS10 VSS VSS VDDD VDDD OS11 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS11 OS11 VSS VSS VDDD VDDD OS12 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS12 OS12 VSS VSS VDDD VDDD OS13 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS13 OS13 VSS VSS VDDD VDDD OS14 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS14 OS14 VSS VSS VDDD VDDD OS15 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS15 OS15 VSS VSS VDDD VDDD OS16 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS16 OS16 VSS VSS VDDD VDDD OS17 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS17 OS17 VSS VSS VDDD VDDD OS18 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS18 OS18 VSS VSS VDDD VDDD OS19 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS19 OS19 VSS VSS VDDD VDDD OS20 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS20 OS20 VSS VSS VDDD VDDD OS21 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS21 OS21 VSS VSS VDDD VDDD OS22 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS22 OS22 VSS VSS VDDD VDDD OS23 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS23 OS23 VSS VSS VDDD VDDD OS24 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS24 OS24 VSS VSS VDDD VDDD OS25 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS25 OS25 VSS VSS VDDD VDDD OS26 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS26 OS26 VSS VSS VDDD VDDD OS27 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS27 OS27 VSS VSS VDDD VDDD OS28 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS28 OS28 VSS VSS VDDD VDDD OS29 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS29 OS29 VSS VSS VDDD VDDD OS30 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS30 OS30 VSS VSS VDDD VDDD OS31 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS31 OS31 VSS VSS VDDD VDDD OS32 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS32 OS32 VSS VSS VDDD VDDD OS33 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS33 OS33 VSS VSS VDDD VDDD OS34 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS34 OS34 VSS VSS VDDD VDDD OS35 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS35 OS35 VSS VSS VDDD VDDD OS36 sky130_fd_sc_hd__clkdlybuf4s50_1
XOS36 OS36 VSS VSS VDDD VDDD CLKD sky130_fd_sc_hd__clkdlybuf4s50_1
XPULSE CLKD CLKG VSS VSS VDDD VDDD PULSE sky130_fd_sc_hd__and2b_1

* power-down override
XTRACK PULSE PD VSS VSS VDDD VDDD TRACK sky130_fd_sc_hd__or2_1
CWTRACK TRACK VSS 5f $ wire estimate

* switch drivers
XCKP TRACK VSS VSS VDDD VDDD CKP sky130_fd_sc_hd__clkbuf_2 $ against the clkinv_1 below, ck and ckb cross within 42 ps at tt
XCK0 CKP VSS VSS VDDD VDDD CK sky130_fd_sc_hd__clkbuf_16 $ four in parallel for 125 ps edges into 400 fF
XCK1 CKP VSS VSS VDDD VDDD CK sky130_fd_sc_hd__clkbuf_16
XCK2 CKP VSS VSS VDDD VDDD CK sky130_fd_sc_hd__clkbuf_16
XCK3 CKP VSS VSS VDDD VDDD CK sky130_fd_sc_hd__clkbuf_16
XCKBP TRACK VSS VSS VDDD VDDD CKBP sky130_fd_sc_hd__clkinv_1
XCKB0 CKBP VSS VSS VDDD VDDD CKB sky130_fd_sc_hd__clkbuf_16
XCKB1 CKBP VSS VSS VDDD VDDD CKB sky130_fd_sc_hd__clkbuf_16
XCKB2 CKBP VSS VSS VDDD VDDD CKB sky130_fd_sc_hd__clkbuf_16
XCKB3 CKBP VSS VSS VDDD VDDD CKB sky130_fd_sc_hd__clkbuf_16

* reset and start taps
XTD0 TRACK VSS VSS VDDD VDDD TD1 sky130_fd_sc_hd__clkdlybuf4s50_1
XTD1 TD1 VSS VSS VDDD VDDD TD2 sky130_fd_sc_hd__clkdlybuf4s50_1
XTD2 TD2 VSS VSS VDDD VDDD TD3 sky130_fd_sc_hd__clkdlybuf4s50_1
XTD3 TD3 VSS VSS VDDD VDDD TD4 sky130_fd_sc_hd__clkdlybuf4s50_1
XTD4 TD4 VSS VSS VDDD VDDD TD5 sky130_fd_sc_hd__clkdlybuf4s50_1
XRSTP TRACK TD3 VSS VSS VDDD VDDD RSTP sky130_fd_sc_hd__and2_1 $ rst rises three stages after track, 1.48 ns after clk at ff_hot
XRST0 RSTP VSS VSS VDDD VDDD RST sky130_fd_sc_hd__clkbuf_16 $ two in parallel for 132 ps edges into 200 fF
XRST1 RSTP VSS VSS VDDD VDDD RST sky130_fd_sc_hd__clkbuf_16
XSTARTP TRACK TD5 VSS VSS VDDD VDDD STARTP sky130_fd_sc_hd__or2_1 $ start rises five stages, 1.5 ns, after ck falls
XSTARTG STARTP ARMED VSS VSS VDDD VDDD STARTG sky130_fd_sc_hd__and2b_1
XSTART STARTG VSS VSS VDDD VDDD START sky130_fd_sc_hd__clkbuf_4

* start armed by the first track pulse after power-down
* the lines stay reset from the PD release to the end of the first track pulse, so the bias settles
* with every cell idle and the first conversion after a release is a normal one
XPDB PD VSS VSS VDDD VDDD PDB sky130_fd_sc_hd__inv_1
XARM PULSE VDDD PDB VSS VSS VDDD VDDD ARMED sky130_fd_sc_hd__dfrtn_1

.ends
