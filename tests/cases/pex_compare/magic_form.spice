* the block in the form of Magic's extraction, small enough to count by hand
.subckt mixer_sg13g2 RFP RFN LOP LON IFP IFN IBIAS VDD VSS
X1 IFP__a LOP SP VSS__a sg13_lv_nmos w=10u l=0.13u
X2 IFN__a LON SP VSS__a sg13_lv_nmos w=10u l=0.13u
X3 SP RFP VSS__b VSS__b sg13_lv_nmos w=10u l=0.13u
X4 VDD__a IFP VSS rppd w=4u l=1.74u
X5 VDD__a IFN VSS rppd w=4u l=1.74u
X6 GN RFN cap_cmim w=10u l=10u
X7 IBIAS GN VSS rppd w=2u l=1u
R1 IFP IFP__a 2.5
R2 IFN IFN__a 2.5
R3 VDD VDD__a 1.5
R4 VSS VSS__a 0.5
R5 VSS__a VSS__b 0.5
Rfloat0 GN 0 1e15
C1 IFP__a IFN__a 2e-15
C2 IFP IFP__a 1e-15
C3 IFP VSS__b 3e-15
C4 VDD__a 0 5e-16
C5 RFP GN 1.25e-15
C6 RFN VSS 4e-15
C7 LOP LON 7.5e-16
C8 IBIAS VDD 1e-15
C9 SP VSS__a 2e-15
.ends
