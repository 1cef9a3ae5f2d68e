* vernier time-to-digital converter, written by scripts/tdc_netlist.py

.include "alltap_vdc.spice"
.include "alltap_arb.spice"

.subckt alltap_tdc VDDA VSS OUTI OUTR VREF NB NBC RST T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63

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

* chain RS, slow
XRS1 VDDA VSS OUTR RS1 VREF NB NBC KS RSTB RSX1 RSB1 TGN TGP alltap_vdc
XRS1U1 RSX1 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS1U2 RSX1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS1 RS1 VSS 2f
XRS2 VDDA VSS RS1 RS2 VREF NB NBC KS RSTB RSX2 RSB2 TGN TGP alltap_vdc
XRS2U1 RSX2 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS2U2 RSX2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS2 RS2 VSS 2f
XRS3 VDDA VSS RS2 RS3 VREF NB NBC KS RSTB RSX3 RSB3 TGN TGP alltap_vdc
XRS3U1 RSX3 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS3U2 RSX3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS3 RS3 VSS 2f
XRS4 VDDA VSS RS3 RS4 VREF NB NBC KS RSTB RSX4 RSB4 TGN TGP alltap_vdc
XRS4U1 RSX4 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS4U2 RSX4 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS4 RS4 VSS 2f
XRS5 VDDA VSS RS4 RS5 VREF NB NBC KS RSTB RSX5 RSB5 TGN TGP alltap_vdc
XRS5U1 RSX5 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS5U2 RSX5 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS5 RS5 VSS 2f
XRS6 VDDA VSS RS5 RS6 VREF NB NBC KS RSTB RSX6 RSB6 TGN TGP alltap_vdc
XRS6U1 RSX6 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS6U2 RSX6 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS6 RS6 VSS 2f
XRS7 VDDA VSS RS6 RS7 VREF NB NBC KS RSTB RSX7 RSB7 TGN TGP alltap_vdc
XRS7U1 RSX7 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS7U2 RSX7 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS7 RS7 VSS 2f
XRS8 VDDA VSS RS7 RS8 VREF NB NBC KS RSTB RSX8 RSB8 TGN TGP alltap_vdc
XRS8U1 RSX8 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS8U2 RSX8 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS8 RS8 VSS 2f
XRS9 VDDA VSS RS8 RS9 VREF NB NBC KS RSTB RSX9 RSB9 TGN TGP alltap_vdc
XRS9U1 RSX9 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS9U2 RSX9 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS9 RS9 VSS 2f
XRS10 VDDA VSS RS9 RS10 VREF NB NBC KS RSTB RSX10 RSB10 TGN TGP alltap_vdc
XRS10U1 RSX10 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS10U2 RSX10 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS10 RS10 VSS 2f
XRS11 VDDA VSS RS10 RS11 VREF NB NBC KS RSTB RSX11 RSB11 TGN TGP alltap_vdc
XRS11U1 RSX11 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS11U2 RSX11 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS11 RS11 VSS 2f
XRS12 VDDA VSS RS11 RS12 VREF NB NBC KS RSTB RSX12 RSB12 TGN TGP alltap_vdc
XRS12U1 RSX12 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS12U2 RSX12 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS12 RS12 VSS 2f
XRS13 VDDA VSS RS12 RS13 VREF NB NBC KS RSTB RSX13 RSB13 TGN TGP alltap_vdc
XRS13U1 RSX13 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS13U2 RSX13 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS13 RS13 VSS 2f
XRS14 VDDA VSS RS13 RS14 VREF NB NBC KS RSTB RSX14 RSB14 TGN TGP alltap_vdc
XRS14U1 RSX14 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS14U2 RSX14 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS14 RS14 VSS 2f
XRS15 VDDA VSS RS14 RS15 VREF NB NBC KS RSTB RSX15 RSB15 TGN TGP alltap_vdc
XRS15U1 RSX15 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS15U2 RSX15 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS15 RS15 VSS 2f
XRS16 VDDA VSS RS15 RS16 VREF NB NBC KS RSTB RSX16 RSB16 TGN TGP alltap_vdc
XRS16U1 RSX16 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS16U2 RSX16 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS16 RS16 VSS 2f
XRS17 VDDA VSS RS16 RS17 VREF NB NBC KS RSTB RSX17 RSB17 TGN TGP alltap_vdc
XRS17U1 RSX17 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS17U2 RSX17 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS17 RS17 VSS 2f
XRS18 VDDA VSS RS17 RS18 VREF NB NBC KS RSTB RSX18 RSB18 TGN TGP alltap_vdc
XRS18U1 RSX18 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS18U2 RSX18 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS18 RS18 VSS 2f
XRS19 VDDA VSS RS18 RS19 VREF NB NBC KS RSTB RSX19 RSB19 TGN TGP alltap_vdc
XRS19U1 RSX19 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS19U2 RSX19 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS19 RS19 VSS 2f
XRS20 VDDA VSS RS19 RS20 VREF NB NBC KS RSTB RSX20 RSB20 TGN TGP alltap_vdc
XRS20U1 RSX20 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS20U2 RSX20 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS20 RS20 VSS 2f
XRS21 VDDA VSS RS20 RS21 VREF NB NBC KS RSTB RSX21 RSB21 TGN TGP alltap_vdc
XRS21U1 RSX21 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS21U2 RSX21 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS21 RS21 VSS 2f
XRS22 VDDA VSS RS21 RS22 VREF NB NBC KS RSTB RSX22 RSB22 TGN TGP alltap_vdc
XRS22U1 RSX22 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS22U2 RSX22 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS22 RS22 VSS 2f
XRS23 VDDA VSS RS22 RS23 VREF NB NBC KS RSTB RSX23 RSB23 TGN TGP alltap_vdc
XRS23U1 RSX23 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS23U2 RSX23 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS23 RS23 VSS 2f
XRS24 VDDA VSS RS23 RS24 VREF NB NBC KS RSTB RSX24 RSB24 TGN TGP alltap_vdc
XRS24U1 RSX24 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS24U2 RSX24 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS24 RS24 VSS 2f
XRS25 VDDA VSS RS24 RS25 VREF NB NBC KS RSTB RSX25 RSB25 TGN TGP alltap_vdc
XRS25U1 RSX25 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS25U2 RSX25 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS25 RS25 VSS 2f
XRS26 VDDA VSS RS25 RS26 VREF NB NBC KS RSTB RSX26 RSB26 TGN TGP alltap_vdc
XRS26U1 RSX26 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS26U2 RSX26 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS26 RS26 VSS 2f
XRS27 VDDA VSS RS26 RS27 VREF NB NBC KS RSTB RSX27 RSB27 TGN TGP alltap_vdc
XRS27U1 RSX27 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS27U2 RSX27 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS27 RS27 VSS 2f
XRS28 VDDA VSS RS27 RS28 VREF NB NBC KS RSTB RSX28 RSB28 TGN TGP alltap_vdc
XRS28U1 RSX28 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS28U2 RSX28 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS28 RS28 VSS 2f
XRS29 VDDA VSS RS28 RS29 VREF NB NBC KS RSTB RSX29 RSB29 TGN TGP alltap_vdc
XRS29U1 RSX29 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS29U2 RSX29 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS29 RS29 VSS 2f
XRS30 VDDA VSS RS29 RS30 VREF NB NBC KS RSTB RSX30 RSB30 TGN TGP alltap_vdc
XRS30U1 RSX30 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS30U2 RSX30 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS30 RS30 VSS 2f
XRS31 VDDA VSS RS30 RS31 VREF NB NBC KS RSTB RSX31 RSB31 TGN TGP alltap_vdc
XRS31U1 RSX31 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRS31U2 RSX31 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRS31 RS31 VSS 2f

* chain RF, fast
XRF1 VDDA VSS OUTR RF1 VREF NB NBC VSS RSTB RFX1 RFB1 TGN TGP alltap_vdc
XRF1U1 RFX1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF1U2 RFX1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF1 RF1 VSS 2f
XRF2 VDDA VSS RF1 RF2 VREF NB NBC VSS RSTB RFX2 RFB2 TGN TGP alltap_vdc
XRF2U1 RFX2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF2U2 RFX2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF2 RF2 VSS 2f
XRF3 VDDA VSS RF2 RF3 VREF NB NBC VSS RSTB RFX3 RFB3 TGN TGP alltap_vdc
XRF3U1 RFX3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF3U2 RFX3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF3 RF3 VSS 2f
XRF4 VDDA VSS RF3 RF4 VREF NB NBC VSS RSTB RFX4 RFB4 TGN TGP alltap_vdc
XRF4U1 RFX4 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF4U2 RFX4 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF4 RF4 VSS 2f
XRF5 VDDA VSS RF4 RF5 VREF NB NBC VSS RSTB RFX5 RFB5 TGN TGP alltap_vdc
XRF5U1 RFX5 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF5U2 RFX5 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF5 RF5 VSS 2f
XRF6 VDDA VSS RF5 RF6 VREF NB NBC VSS RSTB RFX6 RFB6 TGN TGP alltap_vdc
XRF6U1 RFX6 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF6U2 RFX6 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF6 RF6 VSS 2f
XRF7 VDDA VSS RF6 RF7 VREF NB NBC VSS RSTB RFX7 RFB7 TGN TGP alltap_vdc
XRF7U1 RFX7 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF7U2 RFX7 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF7 RF7 VSS 2f
XRF8 VDDA VSS RF7 RF8 VREF NB NBC VSS RSTB RFX8 RFB8 TGN TGP alltap_vdc
XRF8U1 RFX8 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF8U2 RFX8 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF8 RF8 VSS 2f
XRF9 VDDA VSS RF8 RF9 VREF NB NBC VSS RSTB RFX9 RFB9 TGN TGP alltap_vdc
XRF9U1 RFX9 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF9U2 RFX9 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF9 RF9 VSS 2f
XRF10 VDDA VSS RF9 RF10 VREF NB NBC VSS RSTB RFX10 RFB10 TGN TGP alltap_vdc
XRF10U1 RFX10 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF10U2 RFX10 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF10 RF10 VSS 2f
XRF11 VDDA VSS RF10 RF11 VREF NB NBC VSS RSTB RFX11 RFB11 TGN TGP alltap_vdc
XRF11U1 RFX11 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF11U2 RFX11 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF11 RF11 VSS 2f
XRF12 VDDA VSS RF11 RF12 VREF NB NBC VSS RSTB RFX12 RFB12 TGN TGP alltap_vdc
XRF12U1 RFX12 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF12U2 RFX12 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF12 RF12 VSS 2f
XRF13 VDDA VSS RF12 RF13 VREF NB NBC VSS RSTB RFX13 RFB13 TGN TGP alltap_vdc
XRF13U1 RFX13 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF13U2 RFX13 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF13 RF13 VSS 2f
XRF14 VDDA VSS RF13 RF14 VREF NB NBC VSS RSTB RFX14 RFB14 TGN TGP alltap_vdc
XRF14U1 RFX14 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF14U2 RFX14 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF14 RF14 VSS 2f
XRF15 VDDA VSS RF14 RF15 VREF NB NBC VSS RSTB RFX15 RFB15 TGN TGP alltap_vdc
XRF15U1 RFX15 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF15U2 RFX15 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF15 RF15 VSS 2f
XRF16 VDDA VSS RF15 RF16 VREF NB NBC VSS RSTB RFX16 RFB16 TGN TGP alltap_vdc
XRF16U1 RFX16 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF16U2 RFX16 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF16 RF16 VSS 2f
XRF17 VDDA VSS RF16 RF17 VREF NB NBC VSS RSTB RFX17 RFB17 TGN TGP alltap_vdc
XRF17U1 RFX17 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF17U2 RFX17 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF17 RF17 VSS 2f
XRF18 VDDA VSS RF17 RF18 VREF NB NBC VSS RSTB RFX18 RFB18 TGN TGP alltap_vdc
XRF18U1 RFX18 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF18U2 RFX18 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF18 RF18 VSS 2f
XRF19 VDDA VSS RF18 RF19 VREF NB NBC VSS RSTB RFX19 RFB19 TGN TGP alltap_vdc
XRF19U1 RFX19 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF19U2 RFX19 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF19 RF19 VSS 2f
XRF20 VDDA VSS RF19 RF20 VREF NB NBC VSS RSTB RFX20 RFB20 TGN TGP alltap_vdc
XRF20U1 RFX20 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF20U2 RFX20 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF20 RF20 VSS 2f
XRF21 VDDA VSS RF20 RF21 VREF NB NBC VSS RSTB RFX21 RFB21 TGN TGP alltap_vdc
XRF21U1 RFX21 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF21U2 RFX21 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF21 RF21 VSS 2f
XRF22 VDDA VSS RF21 RF22 VREF NB NBC VSS RSTB RFX22 RFB22 TGN TGP alltap_vdc
XRF22U1 RFX22 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF22U2 RFX22 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF22 RF22 VSS 2f
XRF23 VDDA VSS RF22 RF23 VREF NB NBC VSS RSTB RFX23 RFB23 TGN TGP alltap_vdc
XRF23U1 RFX23 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF23U2 RFX23 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF23 RF23 VSS 2f
XRF24 VDDA VSS RF23 RF24 VREF NB NBC VSS RSTB RFX24 RFB24 TGN TGP alltap_vdc
XRF24U1 RFX24 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF24U2 RFX24 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF24 RF24 VSS 2f
XRF25 VDDA VSS RF24 RF25 VREF NB NBC VSS RSTB RFX25 RFB25 TGN TGP alltap_vdc
XRF25U1 RFX25 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF25U2 RFX25 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF25 RF25 VSS 2f
XRF26 VDDA VSS RF25 RF26 VREF NB NBC VSS RSTB RFX26 RFB26 TGN TGP alltap_vdc
XRF26U1 RFX26 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF26U2 RFX26 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF26 RF26 VSS 2f
XRF27 VDDA VSS RF26 RF27 VREF NB NBC VSS RSTB RFX27 RFB27 TGN TGP alltap_vdc
XRF27U1 RFX27 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF27U2 RFX27 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF27 RF27 VSS 2f
XRF28 VDDA VSS RF27 RF28 VREF NB NBC VSS RSTB RFX28 RFB28 TGN TGP alltap_vdc
XRF28U1 RFX28 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF28U2 RFX28 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF28 RF28 VSS 2f
XRF29 VDDA VSS RF28 RF29 VREF NB NBC VSS RSTB RFX29 RFB29 TGN TGP alltap_vdc
XRF29U1 RFX29 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF29U2 RFX29 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF29 RF29 VSS 2f
XRF30 VDDA VSS RF29 RF30 VREF NB NBC VSS RSTB RFX30 RFB30 TGN TGP alltap_vdc
XRF30U1 RFX30 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF30U2 RFX30 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF30 RF30 VSS 2f
XRF31 VDDA VSS RF30 RF31 VREF NB NBC VSS RSTB RFX31 RFB31 TGN TGP alltap_vdc
XRF31U1 RFX31 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XRF31U2 RFX31 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWRF31 RF31 VSS 2f

* chain IS, slow
XIS1 VDDA VSS OUTI IS1 VREF NB NBC KS RSTB ISX1 ISB1 TGN TGP alltap_vdc
XIS1U1 ISX1 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS1U2 ISX1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS1 IS1 VSS 2f
XIS2 VDDA VSS IS1 IS2 VREF NB NBC KS RSTB ISX2 ISB2 TGN TGP alltap_vdc
XIS2U1 ISX2 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS2U2 ISX2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS2 IS2 VSS 2f
XIS3 VDDA VSS IS2 IS3 VREF NB NBC KS RSTB ISX3 ISB3 TGN TGP alltap_vdc
XIS3U1 ISX3 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS3U2 ISX3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS3 IS3 VSS 2f
XIS4 VDDA VSS IS3 IS4 VREF NB NBC KS RSTB ISX4 ISB4 TGN TGP alltap_vdc
XIS4U1 ISX4 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS4U2 ISX4 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS4 IS4 VSS 2f
XIS5 VDDA VSS IS4 IS5 VREF NB NBC KS RSTB ISX5 ISB5 TGN TGP alltap_vdc
XIS5U1 ISX5 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS5U2 ISX5 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS5 IS5 VSS 2f
XIS6 VDDA VSS IS5 IS6 VREF NB NBC KS RSTB ISX6 ISB6 TGN TGP alltap_vdc
XIS6U1 ISX6 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS6U2 ISX6 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS6 IS6 VSS 2f
XIS7 VDDA VSS IS6 IS7 VREF NB NBC KS RSTB ISX7 ISB7 TGN TGP alltap_vdc
XIS7U1 ISX7 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS7U2 ISX7 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS7 IS7 VSS 2f
XIS8 VDDA VSS IS7 IS8 VREF NB NBC KS RSTB ISX8 ISB8 TGN TGP alltap_vdc
XIS8U1 ISX8 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS8U2 ISX8 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS8 IS8 VSS 2f
XIS9 VDDA VSS IS8 IS9 VREF NB NBC KS RSTB ISX9 ISB9 TGN TGP alltap_vdc
XIS9U1 ISX9 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS9U2 ISX9 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS9 IS9 VSS 2f
XIS10 VDDA VSS IS9 IS10 VREF NB NBC KS RSTB ISX10 ISB10 TGN TGP alltap_vdc
XIS10U1 ISX10 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS10U2 ISX10 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS10 IS10 VSS 2f
XIS11 VDDA VSS IS10 IS11 VREF NB NBC KS RSTB ISX11 ISB11 TGN TGP alltap_vdc
XIS11U1 ISX11 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS11U2 ISX11 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS11 IS11 VSS 2f
XIS12 VDDA VSS IS11 IS12 VREF NB NBC KS RSTB ISX12 ISB12 TGN TGP alltap_vdc
XIS12U1 ISX12 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS12U2 ISX12 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS12 IS12 VSS 2f
XIS13 VDDA VSS IS12 IS13 VREF NB NBC KS RSTB ISX13 ISB13 TGN TGP alltap_vdc
XIS13U1 ISX13 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS13U2 ISX13 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS13 IS13 VSS 2f
XIS14 VDDA VSS IS13 IS14 VREF NB NBC KS RSTB ISX14 ISB14 TGN TGP alltap_vdc
XIS14U1 ISX14 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS14U2 ISX14 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS14 IS14 VSS 2f
XIS15 VDDA VSS IS14 IS15 VREF NB NBC KS RSTB ISX15 ISB15 TGN TGP alltap_vdc
XIS15U1 ISX15 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS15U2 ISX15 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS15 IS15 VSS 2f
XIS16 VDDA VSS IS15 IS16 VREF NB NBC KS RSTB ISX16 ISB16 TGN TGP alltap_vdc
XIS16U1 ISX16 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS16U2 ISX16 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS16 IS16 VSS 2f
XIS17 VDDA VSS IS16 IS17 VREF NB NBC KS RSTB ISX17 ISB17 TGN TGP alltap_vdc
XIS17U1 ISX17 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS17U2 ISX17 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS17 IS17 VSS 2f
XIS18 VDDA VSS IS17 IS18 VREF NB NBC KS RSTB ISX18 ISB18 TGN TGP alltap_vdc
XIS18U1 ISX18 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS18U2 ISX18 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS18 IS18 VSS 2f
XIS19 VDDA VSS IS18 IS19 VREF NB NBC KS RSTB ISX19 ISB19 TGN TGP alltap_vdc
XIS19U1 ISX19 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS19U2 ISX19 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS19 IS19 VSS 2f
XIS20 VDDA VSS IS19 IS20 VREF NB NBC KS RSTB ISX20 ISB20 TGN TGP alltap_vdc
XIS20U1 ISX20 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS20U2 ISX20 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS20 IS20 VSS 2f
XIS21 VDDA VSS IS20 IS21 VREF NB NBC KS RSTB ISX21 ISB21 TGN TGP alltap_vdc
XIS21U1 ISX21 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS21U2 ISX21 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS21 IS21 VSS 2f
XIS22 VDDA VSS IS21 IS22 VREF NB NBC KS RSTB ISX22 ISB22 TGN TGP alltap_vdc
XIS22U1 ISX22 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS22U2 ISX22 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS22 IS22 VSS 2f
XIS23 VDDA VSS IS22 IS23 VREF NB NBC KS RSTB ISX23 ISB23 TGN TGP alltap_vdc
XIS23U1 ISX23 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS23U2 ISX23 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS23 IS23 VSS 2f
XIS24 VDDA VSS IS23 IS24 VREF NB NBC KS RSTB ISX24 ISB24 TGN TGP alltap_vdc
XIS24U1 ISX24 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS24U2 ISX24 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS24 IS24 VSS 2f
XIS25 VDDA VSS IS24 IS25 VREF NB NBC KS RSTB ISX25 ISB25 TGN TGP alltap_vdc
XIS25U1 ISX25 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS25U2 ISX25 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS25 IS25 VSS 2f
XIS26 VDDA VSS IS25 IS26 VREF NB NBC KS RSTB ISX26 ISB26 TGN TGP alltap_vdc
XIS26U1 ISX26 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS26U2 ISX26 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS26 IS26 VSS 2f
XIS27 VDDA VSS IS26 IS27 VREF NB NBC KS RSTB ISX27 ISB27 TGN TGP alltap_vdc
XIS27U1 ISX27 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS27U2 ISX27 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS27 IS27 VSS 2f
XIS28 VDDA VSS IS27 IS28 VREF NB NBC KS RSTB ISX28 ISB28 TGN TGP alltap_vdc
XIS28U1 ISX28 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS28U2 ISX28 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS28 IS28 VSS 2f
XIS29 VDDA VSS IS28 IS29 VREF NB NBC KS RSTB ISX29 ISB29 TGN TGP alltap_vdc
XIS29U1 ISX29 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS29U2 ISX29 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS29 IS29 VSS 2f
XIS30 VDDA VSS IS29 IS30 VREF NB NBC KS RSTB ISX30 ISB30 TGN TGP alltap_vdc
XIS30U1 ISX30 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS30U2 ISX30 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS30 IS30 VSS 2f
XIS31 VDDA VSS IS30 IS31 VREF NB NBC KS RSTB ISX31 ISB31 TGN TGP alltap_vdc
XIS31U1 ISX31 KS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIS31U2 ISX31 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIS31 IS31 VSS 2f

* chain IF, fast
XIF1 VDDA VSS OUTI IF1 VREF NB NBC VSS RSTB IFX1 IFB1 TGN TGP alltap_vdc
XIF1U1 IFX1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF1U2 IFX1 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF1 IF1 VSS 2f
XIF2 VDDA VSS IF1 IF2 VREF NB NBC VSS RSTB IFX2 IFB2 TGN TGP alltap_vdc
XIF2U1 IFX2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF2U2 IFX2 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF2 IF2 VSS 2f
XIF3 VDDA VSS IF2 IF3 VREF NB NBC VSS RSTB IFX3 IFB3 TGN TGP alltap_vdc
XIF3U1 IFX3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF3U2 IFX3 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF3 IF3 VSS 2f
XIF4 VDDA VSS IF3 IF4 VREF NB NBC VSS RSTB IFX4 IFB4 TGN TGP alltap_vdc
XIF4U1 IFX4 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF4U2 IFX4 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF4 IF4 VSS 2f
XIF5 VDDA VSS IF4 IF5 VREF NB NBC VSS RSTB IFX5 IFB5 TGN TGP alltap_vdc
XIF5U1 IFX5 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF5U2 IFX5 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF5 IF5 VSS 2f
XIF6 VDDA VSS IF5 IF6 VREF NB NBC VSS RSTB IFX6 IFB6 TGN TGP alltap_vdc
XIF6U1 IFX6 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF6U2 IFX6 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF6 IF6 VSS 2f
XIF7 VDDA VSS IF6 IF7 VREF NB NBC VSS RSTB IFX7 IFB7 TGN TGP alltap_vdc
XIF7U1 IFX7 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF7U2 IFX7 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF7 IF7 VSS 2f
XIF8 VDDA VSS IF7 IF8 VREF NB NBC VSS RSTB IFX8 IFB8 TGN TGP alltap_vdc
XIF8U1 IFX8 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF8U2 IFX8 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF8 IF8 VSS 2f
XIF9 VDDA VSS IF8 IF9 VREF NB NBC VSS RSTB IFX9 IFB9 TGN TGP alltap_vdc
XIF9U1 IFX9 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF9U2 IFX9 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF9 IF9 VSS 2f
XIF10 VDDA VSS IF9 IF10 VREF NB NBC VSS RSTB IFX10 IFB10 TGN TGP alltap_vdc
XIF10U1 IFX10 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF10U2 IFX10 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF10 IF10 VSS 2f
XIF11 VDDA VSS IF10 IF11 VREF NB NBC VSS RSTB IFX11 IFB11 TGN TGP alltap_vdc
XIF11U1 IFX11 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF11U2 IFX11 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF11 IF11 VSS 2f
XIF12 VDDA VSS IF11 IF12 VREF NB NBC VSS RSTB IFX12 IFB12 TGN TGP alltap_vdc
XIF12U1 IFX12 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF12U2 IFX12 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF12 IF12 VSS 2f
XIF13 VDDA VSS IF12 IF13 VREF NB NBC VSS RSTB IFX13 IFB13 TGN TGP alltap_vdc
XIF13U1 IFX13 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF13U2 IFX13 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF13 IF13 VSS 2f
XIF14 VDDA VSS IF13 IF14 VREF NB NBC VSS RSTB IFX14 IFB14 TGN TGP alltap_vdc
XIF14U1 IFX14 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF14U2 IFX14 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF14 IF14 VSS 2f
XIF15 VDDA VSS IF14 IF15 VREF NB NBC VSS RSTB IFX15 IFB15 TGN TGP alltap_vdc
XIF15U1 IFX15 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF15U2 IFX15 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF15 IF15 VSS 2f
XIF16 VDDA VSS IF15 IF16 VREF NB NBC VSS RSTB IFX16 IFB16 TGN TGP alltap_vdc
XIF16U1 IFX16 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF16U2 IFX16 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF16 IF16 VSS 2f
XIF17 VDDA VSS IF16 IF17 VREF NB NBC VSS RSTB IFX17 IFB17 TGN TGP alltap_vdc
XIF17U1 IFX17 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF17U2 IFX17 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF17 IF17 VSS 2f
XIF18 VDDA VSS IF17 IF18 VREF NB NBC VSS RSTB IFX18 IFB18 TGN TGP alltap_vdc
XIF18U1 IFX18 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF18U2 IFX18 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF18 IF18 VSS 2f
XIF19 VDDA VSS IF18 IF19 VREF NB NBC VSS RSTB IFX19 IFB19 TGN TGP alltap_vdc
XIF19U1 IFX19 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF19U2 IFX19 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF19 IF19 VSS 2f
XIF20 VDDA VSS IF19 IF20 VREF NB NBC VSS RSTB IFX20 IFB20 TGN TGP alltap_vdc
XIF20U1 IFX20 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF20U2 IFX20 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF20 IF20 VSS 2f
XIF21 VDDA VSS IF20 IF21 VREF NB NBC VSS RSTB IFX21 IFB21 TGN TGP alltap_vdc
XIF21U1 IFX21 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF21U2 IFX21 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF21 IF21 VSS 2f
XIF22 VDDA VSS IF21 IF22 VREF NB NBC VSS RSTB IFX22 IFB22 TGN TGP alltap_vdc
XIF22U1 IFX22 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF22U2 IFX22 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF22 IF22 VSS 2f
XIF23 VDDA VSS IF22 IF23 VREF NB NBC VSS RSTB IFX23 IFB23 TGN TGP alltap_vdc
XIF23U1 IFX23 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF23U2 IFX23 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF23 IF23 VSS 2f
XIF24 VDDA VSS IF23 IF24 VREF NB NBC VSS RSTB IFX24 IFB24 TGN TGP alltap_vdc
XIF24U1 IFX24 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF24U2 IFX24 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF24 IF24 VSS 2f
XIF25 VDDA VSS IF24 IF25 VREF NB NBC VSS RSTB IFX25 IFB25 TGN TGP alltap_vdc
XIF25U1 IFX25 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF25U2 IFX25 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF25 IF25 VSS 2f
XIF26 VDDA VSS IF25 IF26 VREF NB NBC VSS RSTB IFX26 IFB26 TGN TGP alltap_vdc
XIF26U1 IFX26 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF26U2 IFX26 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF26 IF26 VSS 2f
XIF27 VDDA VSS IF26 IF27 VREF NB NBC VSS RSTB IFX27 IFB27 TGN TGP alltap_vdc
XIF27U1 IFX27 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF27U2 IFX27 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF27 IF27 VSS 2f
XIF28 VDDA VSS IF27 IF28 VREF NB NBC VSS RSTB IFX28 IFB28 TGN TGP alltap_vdc
XIF28U1 IFX28 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF28U2 IFX28 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF28 IF28 VSS 2f
XIF29 VDDA VSS IF28 IF29 VREF NB NBC VSS RSTB IFX29 IFB29 TGN TGP alltap_vdc
XIF29U1 IFX29 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF29U2 IFX29 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF29 IF29 VSS 2f
XIF30 VDDA VSS IF29 IF30 VREF NB NBC VSS RSTB IFX30 IFB30 TGN TGP alltap_vdc
XIF30U1 IFX30 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF30U2 IFX30 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF30 IF30 VSS 2f
XIF31 VDDA VSS IF30 IF31 VREF NB NBC VSS RSTB IFX31 IFB31 TGN TGP alltap_vdc
XIF31U1 IFX31 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
XIF31U2 IFX31 VSS sky130_fd_pr__cap_mim_m3_1 w=1.22 l=1.22
CWIF31 IF31 VSS 2f

* arbiters
XA1 VDDA VSS RF31 IS31 RST T1 alltap_arb
XA2 VDDA VSS RF30 IS30 RST T2 alltap_arb
XA3 VDDA VSS RF29 IS29 RST T3 alltap_arb
XA4 VDDA VSS RF28 IS28 RST T4 alltap_arb
XA5 VDDA VSS RF27 IS27 RST T5 alltap_arb
XA6 VDDA VSS RF26 IS26 RST T6 alltap_arb
XA7 VDDA VSS RF25 IS25 RST T7 alltap_arb
XA8 VDDA VSS RF24 IS24 RST T8 alltap_arb
XA9 VDDA VSS RF23 IS23 RST T9 alltap_arb
XA10 VDDA VSS RF22 IS22 RST T10 alltap_arb
XA11 VDDA VSS RF21 IS21 RST T11 alltap_arb
XA12 VDDA VSS RF20 IS20 RST T12 alltap_arb
XA13 VDDA VSS RF19 IS19 RST T13 alltap_arb
XA14 VDDA VSS RF18 IS18 RST T14 alltap_arb
XA15 VDDA VSS RF17 IS17 RST T15 alltap_arb
XA16 VDDA VSS RF16 IS16 RST T16 alltap_arb
XA17 VDDA VSS RF15 IS15 RST T17 alltap_arb
XA18 VDDA VSS RF14 IS14 RST T18 alltap_arb
XA19 VDDA VSS RF13 IS13 RST T19 alltap_arb
XA20 VDDA VSS RF12 IS12 RST T20 alltap_arb
XA21 VDDA VSS RF11 IS11 RST T21 alltap_arb
XA22 VDDA VSS RF10 IS10 RST T22 alltap_arb
XA23 VDDA VSS RF9 IS9 RST T23 alltap_arb
XA24 VDDA VSS RF8 IS8 RST T24 alltap_arb
XA25 VDDA VSS RF7 IS7 RST T25 alltap_arb
XA26 VDDA VSS RF6 IS6 RST T26 alltap_arb
XA27 VDDA VSS RF5 IS5 RST T27 alltap_arb
XA28 VDDA VSS RF4 IS4 RST T28 alltap_arb
XA29 VDDA VSS RF3 IS3 RST T29 alltap_arb
XA30 VDDA VSS RF2 IS2 RST T30 alltap_arb
XA31 VDDA VSS RF1 IS1 RST T31 alltap_arb
XA32 VDDA VSS OUTR OUTI RST T32 alltap_arb
XA33 VDDA VSS RS1 IF1 RST T33 alltap_arb
XA34 VDDA VSS RS2 IF2 RST T34 alltap_arb
XA35 VDDA VSS RS3 IF3 RST T35 alltap_arb
XA36 VDDA VSS RS4 IF4 RST T36 alltap_arb
XA37 VDDA VSS RS5 IF5 RST T37 alltap_arb
XA38 VDDA VSS RS6 IF6 RST T38 alltap_arb
XA39 VDDA VSS RS7 IF7 RST T39 alltap_arb
XA40 VDDA VSS RS8 IF8 RST T40 alltap_arb
XA41 VDDA VSS RS9 IF9 RST T41 alltap_arb
XA42 VDDA VSS RS10 IF10 RST T42 alltap_arb
XA43 VDDA VSS RS11 IF11 RST T43 alltap_arb
XA44 VDDA VSS RS12 IF12 RST T44 alltap_arb
XA45 VDDA VSS RS13 IF13 RST T45 alltap_arb
XA46 VDDA VSS RS14 IF14 RST T46 alltap_arb
XA47 VDDA VSS RS15 IF15 RST T47 alltap_arb
XA48 VDDA VSS RS16 IF16 RST T48 alltap_arb
XA49 VDDA VSS RS17 IF17 RST T49 alltap_arb
XA50 VDDA VSS RS18 IF18 RST T50 alltap_arb
XA51 VDDA VSS RS19 IF19 RST T51 alltap_arb
XA52 VDDA VSS RS20 IF20 RST T52 alltap_arb
XA53 VDDA VSS RS21 IF21 RST T53 alltap_arb
XA54 VDDA VSS RS22 IF22 RST T54 alltap_arb
XA55 VDDA VSS RS23 IF23 RST T55 alltap_arb
XA56 VDDA VSS RS24 IF24 RST T56 alltap_arb
XA57 VDDA VSS RS25 IF25 RST T57 alltap_arb
XA58 VDDA VSS RS26 IF26 RST T58 alltap_arb
XA59 VDDA VSS RS27 IF27 RST T59 alltap_arb
XA60 VDDA VSS RS28 IF28 RST T60 alltap_arb
XA61 VDDA VSS RS29 IF29 RST T61 alltap_arb
XA62 VDDA VSS RS30 IF30 RST T62 alltap_arb
XA63 VDDA VSS RS31 IF31 RST T63 alltap_arb

* wire estimate, reset spine
CWRST RST VSS 60f

.ends
