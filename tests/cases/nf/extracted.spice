* a small extraction of the same elements, with pieces of net named as Magic names them
.subckt mixer_sg13g2 RFP RFN LOP LON IFP IFN IBIAS VDD VSS
X0 xp__a_1 gp sp__a_1 VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u
X1 sp__a_2 gp xp__a_2 VSS sg13_lv_nmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=0.13u
X2 xn gn sn VSS sg13_lv_nmos w=20u l=0.13u
X3 IFN__label5 lp xp__a_1 VSS sg13_lv_nmos w=20u l=0.13u
X4 IFP__label4 ln xp VSS sg13_lv_nmos w=20u l=0.13u
X5 IFP lp xn VSS sg13_lv_nmos w=20u l=0.13u
X6 IFN ln xn VSS sg13_lv_nmos w=20u l=0.13u
X7 sp__a_1 VSS__label8 VSS rppd l=1u w=2u
X8 sp VSS VSS rppd l=1u w=2u
X9 sn VSS VSS rppd l=1u w=2u
X10 VDD__label7 IFP__label4 VSS rppd l=1u w=2u
X11 IFN VDD VSS rppd l=1u w=2u
X12 rfbias gp VSS rppd l=1u w=2u
X13 gn rfbias VSS rppd l=1u w=2u
X14 xr rfbias sr VSS sg13_lv_nmos w=2u l=0.13u
X15 xp VSS xp VSS sg13_lv_nmos w=10u l=0.13u
Rw0 xp xp__a_1 0.5
Rw1 xp xp__a_2 0.5
Rw2 gp gp__a_3 12.5
Rw3 rfbias__a_1 rfbias 4.2
Rw4 gn sn 3.0
.ends mixer_sg13g2
