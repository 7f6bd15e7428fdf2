* a small schematic of the mixer's noisy elements, for the tests of the nf bench
.subckt mixer_sg13g2 RFP RFN LOP LON IFP IFN IBIAS VDD VSS
XM1 XP GP SP VSS sg13_lv_nmos w=20u l=0.13u ng=2 m=1
XM2 XN GN SN VSS sg13_lv_nmos w=20u l=0.13u ng=2 m=1
XM3 IFN LP XP VSS sg13_lv_nmos w=20u l=0.13u ng=2 m=1
XM4 IFP LN XP VSS sg13_lv_nmos w=20u l=0.13u ng=2 m=1
XM5 IFP LP XN VSS sg13_lv_nmos w=20u l=0.13u ng=2 m=1
XM6 IFN LN XN VSS sg13_lv_nmos w=20u l=0.13u ng=2 m=1
XRS1A SP VSS VSS rppd w=2u l=1u m=1 b=0
XRS2A SN VSS VSS rppd w=2u l=1u m=1 b=0
XRL1 VDD IFP VSS rppd w=2u l=1u m=1 b=0
XRL2 VDD IFN VSS rppd w=2u l=1u m=1 b=0
XRG1 RFBIAS GP VSS rppd w=2u l=1u m=1 b=0
XRG2 RFBIAS GN VSS rppd w=2u l=1u m=1 b=0
XMR1 XR RFBIAS SR VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XRSR SR VSS VSS rppd w=2u l=1u m=1 b=0
.ends
