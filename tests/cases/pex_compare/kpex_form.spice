*********************************************************
*** the block of magic_form.spice in the form that KLayout writes: other names,
*** ports in lower case and in another order, continuation lines and scaled values
*********************************************************
.SUBCKT mixer_sg13g2 vss ifn ifp vdd ibias lop rfp rfn
+ lon
X$1 \$1 lop \$3 \$4 sg13_lv_nmos w=1e-05 l=1.3e-07
X$2 \$2 lon \$3 \$4 sg13_lv_nmos w=1e-05
+ l=1.3e-07
X$3 \$3 rfp \$5 \$5 sg13_lv_nmos w=1e-05 l=1.3e-07
X$4 \$6 ifp vss rppd w=4e-06 l=1.74e-06 ps=0 b=0 m=1
X$5 \$6 ifn vss rppd w=4e-06 l=1.74e-06 ps=0 b=0 m=1
X$6 \$7 rfn cap_cmim w=1e-05 l=1e-05 m=1
X$7 ibias \$7 vss rppd w=2e-06 l=1e-06 ps=0 b=0 m=1
R$1 ifp \$1 2.5
R$2 ifn \$2 2.5
R$3 vdd \$6 1.5
R$4 vss \$4 0.5
R$5 \$4 \$5 0.5
R$6 \$7 0 1000T
C$1 \$1 \$2 2f
C$2 ifp \$1 1f
C$3 ifp \$5 3f
C$4 \$6 0 0.5f
C$5 rfp \$7 1.25f
C$6 rfn vss 4f
C$7 lop lon 0.75f
C$8 ibias vdd 1f
C$9 \$3 \$4 2f
.ENDS mixer_sg13g2
