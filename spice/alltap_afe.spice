* analog front end of alltap

.subckt alltap_afe VDDA VDDD VSS VIN VREF CLK PD T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63

* bias and control
XBIAS VDDA VSS PD NB NBC alltap_bias
XCTL VDDD VSS CLK PD CK CKB START RST alltap_ctl

* track-and-hold pair
XTHI VDDA VSS VIN VH CK CKB alltap_th
XTHR VDDA VSS VREF VHR CK CKB alltap_th

* delay lines and converter
XCORE VDDA VSS START VH VHR NB NBC OUTI OUTR alltap_core
XTDC VDDA VSS OUTI OUTR VREF NB NBC RST T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 T32 T33 T34 T35 T36 T37 T38 T39 T40 T41 T42 T43 T44 T45 T46 T47 T48 T49 T50 T51 T52 T53 T54 T55 T56 T57 T58 T59 T60 T61 T62 T63 alltap_tdc

* wire estimate, clock spines across the core
CWCK CK VSS 80f
CWCKB CKB VSS 80f

.ends
