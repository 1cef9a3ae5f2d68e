alltap, bow of the 31 Vernier thresholds of one chain pair with both lines and all four chains firing
* written by scripts/benches.py

.include "../spice/alltap_core.spice"
.option klu

* supplies, reference and bias
VDDA VDDA 0 {vdd}
VSS VSS 0 0
VREF VREF 0 {vref}
VRST RST 0 PULSE({vdd} 0 1n 100p 100p 100n 200n)
XBIAS VDDA VSS VSS NB NBC alltap_bias


* buffered start edge
VEDGE EDGE 0 PULSE(0 {vdd} 4n 50p 50p 40n 80n)
XEDGEN EDGEB EDGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XEDGEP EDGEB EDGE VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XSTARTN START EDGEB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSTARTP START EDGEB VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* both lines at mid-scale, as at the centre of code 32
VVH VH 0 {vref}
VVHR VHR 0 {vref}
XCORE VDDA VSS START VH VHR NB NBC OUTI OUTR alltap_core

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

* arbiter input on every tap, 1.5 fF at the pin
CARS1 RS1 VSS 1.5f
CARS2 RS2 VSS 1.5f
CARS3 RS3 VSS 1.5f
CARS4 RS4 VSS 1.5f
CARS5 RS5 VSS 1.5f
CARS6 RS6 VSS 1.5f
CARS7 RS7 VSS 1.5f
CARS8 RS8 VSS 1.5f
CARS9 RS9 VSS 1.5f
CARS10 RS10 VSS 1.5f
CARS11 RS11 VSS 1.5f
CARS12 RS12 VSS 1.5f
CARS13 RS13 VSS 1.5f
CARS14 RS14 VSS 1.5f
CARS15 RS15 VSS 1.5f
CARS16 RS16 VSS 1.5f
CARS17 RS17 VSS 1.5f
CARS18 RS18 VSS 1.5f
CARS19 RS19 VSS 1.5f
CARS20 RS20 VSS 1.5f
CARS21 RS21 VSS 1.5f
CARS22 RS22 VSS 1.5f
CARS23 RS23 VSS 1.5f
CARS24 RS24 VSS 1.5f
CARS25 RS25 VSS 1.5f
CARS26 RS26 VSS 1.5f
CARS27 RS27 VSS 1.5f
CARS28 RS28 VSS 1.5f
CARS29 RS29 VSS 1.5f
CARS30 RS30 VSS 1.5f
CARS31 RS31 VSS 1.5f
CARF1 RF1 VSS 1.5f
CARF2 RF2 VSS 1.5f
CARF3 RF3 VSS 1.5f
CARF4 RF4 VSS 1.5f
CARF5 RF5 VSS 1.5f
CARF6 RF6 VSS 1.5f
CARF7 RF7 VSS 1.5f
CARF8 RF8 VSS 1.5f
CARF9 RF9 VSS 1.5f
CARF10 RF10 VSS 1.5f
CARF11 RF11 VSS 1.5f
CARF12 RF12 VSS 1.5f
CARF13 RF13 VSS 1.5f
CARF14 RF14 VSS 1.5f
CARF15 RF15 VSS 1.5f
CARF16 RF16 VSS 1.5f
CARF17 RF17 VSS 1.5f
CARF18 RF18 VSS 1.5f
CARF19 RF19 VSS 1.5f
CARF20 RF20 VSS 1.5f
CARF21 RF21 VSS 1.5f
CARF22 RF22 VSS 1.5f
CARF23 RF23 VSS 1.5f
CARF24 RF24 VSS 1.5f
CARF25 RF25 VSS 1.5f
CARF26 RF26 VSS 1.5f
CARF27 RF27 VSS 1.5f
CARF28 RF28 VSS 1.5f
CARF29 RF29 VSS 1.5f
CARF30 RF30 VSS 1.5f
CARF31 RF31 VSS 1.5f
CAIS1 IS1 VSS 1.5f
CAIS2 IS2 VSS 1.5f
CAIS3 IS3 VSS 1.5f
CAIS4 IS4 VSS 1.5f
CAIS5 IS5 VSS 1.5f
CAIS6 IS6 VSS 1.5f
CAIS7 IS7 VSS 1.5f
CAIS8 IS8 VSS 1.5f
CAIS9 IS9 VSS 1.5f
CAIS10 IS10 VSS 1.5f
CAIS11 IS11 VSS 1.5f
CAIS12 IS12 VSS 1.5f
CAIS13 IS13 VSS 1.5f
CAIS14 IS14 VSS 1.5f
CAIS15 IS15 VSS 1.5f
CAIS16 IS16 VSS 1.5f
CAIS17 IS17 VSS 1.5f
CAIS18 IS18 VSS 1.5f
CAIS19 IS19 VSS 1.5f
CAIS20 IS20 VSS 1.5f
CAIS21 IS21 VSS 1.5f
CAIS22 IS22 VSS 1.5f
CAIS23 IS23 VSS 1.5f
CAIS24 IS24 VSS 1.5f
CAIS25 IS25 VSS 1.5f
CAIS26 IS26 VSS 1.5f
CAIS27 IS27 VSS 1.5f
CAIS28 IS28 VSS 1.5f
CAIS29 IS29 VSS 1.5f
CAIS30 IS30 VSS 1.5f
CAIS31 IS31 VSS 1.5f
CAIF1 IF1 VSS 1.5f
CAIF2 IF2 VSS 1.5f
CAIF3 IF3 VSS 1.5f
CAIF4 IF4 VSS 1.5f
CAIF5 IF5 VSS 1.5f
CAIF6 IF6 VSS 1.5f
CAIF7 IF7 VSS 1.5f
CAIF8 IF8 VSS 1.5f
CAIF9 IF9 VSS 1.5f
CAIF10 IF10 VSS 1.5f
CAIF11 IF11 VSS 1.5f
CAIF12 IF12 VSS 1.5f
CAIF13 IF13 VSS 1.5f
CAIF14 IF14 VSS 1.5f
CAIF15 IF15 VSS 1.5f
CAIF16 IF16 VSS 1.5f
CAIF17 IF17 VSS 1.5f
CAIF18 IF18 VSS 1.5f
CAIF19 IF19 VSS 1.5f
CAIF20 IF20 VSS 1.5f
CAIF21 IF21 VSS 1.5f
CAIF22 IF22 VSS 1.5f
CAIF23 IF23 VSS 1.5f
CAIF24 IF24 VSS 1.5f
CAIF25 IF25 VSS 1.5f
CAIF26 IF26 VSS 1.5f
CAIF27 IF27 VSS 1.5f
CAIF28 IF28 VSS 1.5f
CAIF29 IF29 VSS 1.5f
CAIF30 IF30 VSS 1.5f
CAIF31 IF31 VSS 1.5f

.control
set num_threads=1
save v(vdda) v(nbc) v(rs1) v(rf1) v(rs2) v(rf2) v(rs3) v(rf3) v(rs4) v(rf4) v(rs5) v(rf5) v(rs6) v(rf6) v(rs7) v(rf7) v(rs8) v(rf8) v(rs9) v(rf9) v(rs10) v(rf10) v(rs11) v(rf11) v(rs12) v(rf12) v(rs13) v(rf13) v(rs14) v(rf14) v(rs15) v(rf15) v(rs16) v(rf16) v(rs17) v(rf17) v(rs18) v(rf18) v(rs19) v(rf19) v(rs20) v(rf20) v(rs21) v(rf21) v(rs22) v(rf22) v(rs23) v(rf23) v(rs24) v(rf24) v(rs25) v(rf25) v(rs26) v(rf26) v(rs27) v(rf27) v(rs28) v(rf28) v(rs29) v(rf29) v(rs30) v(rf30) v(rs31) v(rf31)

* the run stops once the last slow tap is high
stop when v(rs31) > 1.3
tran 5p 50n 0 5p
meas tran vddv find v(vdda) at=1n
let h = vddv / 2
meas tran nbc_start find v(nbc) at=4n
meas tran nbc_low min v(nbc) from=4n
let nbc_droop_mv = (nbc_start - nbc_low) * 1e3
echo "nbc_droop_mv = $&nbc_droop_mv"
meas tran ts1 when v(rs1)=$&h rise=1 from=4n
meas tran tf1 when v(rf1)=$&h rise=1 from=4n
echo "tap 1 $&ts1 $&tf1"
meas tran ts2 when v(rs2)=$&h rise=1 from=4n
meas tran tf2 when v(rf2)=$&h rise=1 from=4n
echo "tap 2 $&ts2 $&tf2"
meas tran ts3 when v(rs3)=$&h rise=1 from=4n
meas tran tf3 when v(rf3)=$&h rise=1 from=4n
echo "tap 3 $&ts3 $&tf3"
meas tran ts4 when v(rs4)=$&h rise=1 from=4n
meas tran tf4 when v(rf4)=$&h rise=1 from=4n
echo "tap 4 $&ts4 $&tf4"
meas tran ts5 when v(rs5)=$&h rise=1 from=4n
meas tran tf5 when v(rf5)=$&h rise=1 from=4n
echo "tap 5 $&ts5 $&tf5"
meas tran ts6 when v(rs6)=$&h rise=1 from=4n
meas tran tf6 when v(rf6)=$&h rise=1 from=4n
echo "tap 6 $&ts6 $&tf6"
meas tran ts7 when v(rs7)=$&h rise=1 from=4n
meas tran tf7 when v(rf7)=$&h rise=1 from=4n
echo "tap 7 $&ts7 $&tf7"
meas tran ts8 when v(rs8)=$&h rise=1 from=4n
meas tran tf8 when v(rf8)=$&h rise=1 from=4n
echo "tap 8 $&ts8 $&tf8"
meas tran ts9 when v(rs9)=$&h rise=1 from=4n
meas tran tf9 when v(rf9)=$&h rise=1 from=4n
echo "tap 9 $&ts9 $&tf9"
meas tran ts10 when v(rs10)=$&h rise=1 from=4n
meas tran tf10 when v(rf10)=$&h rise=1 from=4n
echo "tap 10 $&ts10 $&tf10"
meas tran ts11 when v(rs11)=$&h rise=1 from=4n
meas tran tf11 when v(rf11)=$&h rise=1 from=4n
echo "tap 11 $&ts11 $&tf11"
meas tran ts12 when v(rs12)=$&h rise=1 from=4n
meas tran tf12 when v(rf12)=$&h rise=1 from=4n
echo "tap 12 $&ts12 $&tf12"
meas tran ts13 when v(rs13)=$&h rise=1 from=4n
meas tran tf13 when v(rf13)=$&h rise=1 from=4n
echo "tap 13 $&ts13 $&tf13"
meas tran ts14 when v(rs14)=$&h rise=1 from=4n
meas tran tf14 when v(rf14)=$&h rise=1 from=4n
echo "tap 14 $&ts14 $&tf14"
meas tran ts15 when v(rs15)=$&h rise=1 from=4n
meas tran tf15 when v(rf15)=$&h rise=1 from=4n
echo "tap 15 $&ts15 $&tf15"
meas tran ts16 when v(rs16)=$&h rise=1 from=4n
meas tran tf16 when v(rf16)=$&h rise=1 from=4n
echo "tap 16 $&ts16 $&tf16"
meas tran ts17 when v(rs17)=$&h rise=1 from=4n
meas tran tf17 when v(rf17)=$&h rise=1 from=4n
echo "tap 17 $&ts17 $&tf17"
meas tran ts18 when v(rs18)=$&h rise=1 from=4n
meas tran tf18 when v(rf18)=$&h rise=1 from=4n
echo "tap 18 $&ts18 $&tf18"
meas tran ts19 when v(rs19)=$&h rise=1 from=4n
meas tran tf19 when v(rf19)=$&h rise=1 from=4n
echo "tap 19 $&ts19 $&tf19"
meas tran ts20 when v(rs20)=$&h rise=1 from=4n
meas tran tf20 when v(rf20)=$&h rise=1 from=4n
echo "tap 20 $&ts20 $&tf20"
meas tran ts21 when v(rs21)=$&h rise=1 from=4n
meas tran tf21 when v(rf21)=$&h rise=1 from=4n
echo "tap 21 $&ts21 $&tf21"
meas tran ts22 when v(rs22)=$&h rise=1 from=4n
meas tran tf22 when v(rf22)=$&h rise=1 from=4n
echo "tap 22 $&ts22 $&tf22"
meas tran ts23 when v(rs23)=$&h rise=1 from=4n
meas tran tf23 when v(rf23)=$&h rise=1 from=4n
echo "tap 23 $&ts23 $&tf23"
meas tran ts24 when v(rs24)=$&h rise=1 from=4n
meas tran tf24 when v(rf24)=$&h rise=1 from=4n
echo "tap 24 $&ts24 $&tf24"
meas tran ts25 when v(rs25)=$&h rise=1 from=4n
meas tran tf25 when v(rf25)=$&h rise=1 from=4n
echo "tap 25 $&ts25 $&tf25"
meas tran ts26 when v(rs26)=$&h rise=1 from=4n
meas tran tf26 when v(rf26)=$&h rise=1 from=4n
echo "tap 26 $&ts26 $&tf26"
meas tran ts27 when v(rs27)=$&h rise=1 from=4n
meas tran tf27 when v(rf27)=$&h rise=1 from=4n
echo "tap 27 $&ts27 $&tf27"
meas tran ts28 when v(rs28)=$&h rise=1 from=4n
meas tran tf28 when v(rf28)=$&h rise=1 from=4n
echo "tap 28 $&ts28 $&tf28"
meas tran ts29 when v(rs29)=$&h rise=1 from=4n
meas tran tf29 when v(rf29)=$&h rise=1 from=4n
echo "tap 29 $&ts29 $&tf29"
meas tran ts30 when v(rs30)=$&h rise=1 from=4n
meas tran tf30 when v(rf30)=$&h rise=1 from=4n
echo "tap 30 $&ts30 $&tf30"
meas tran ts31 when v(rs31)=$&h rise=1 from=4n
meas tran tf31 when v(rf31)=$&h rise=1 from=4n
echo "tap 31 $&ts31 $&tf31"
.endc
.end
