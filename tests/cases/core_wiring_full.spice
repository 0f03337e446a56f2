* garpix_core, extracted by Magic
.subckt garpix_core in vthr vcm vcml eqa oos1a oos1b oos2a oos2b clk hit vbn vbp vdd vss
X0 o1n in tail1 vss sg13_lv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=1.2u l=0.8u
X1 i2n o1n cap_cmim l=9.66u w=9.66u
Cw0 in vthr 1.0e-15
Cw1 in vss 2.5e-16
Cw2 vthr vdd 5.0e-16
Cw3 o1n o1p 3.0e-15
Cw4 o1n vdd 1.0e-14
Cw5 o1p vss 1.3e-14
Cw6 i2n i2p 5.0e-16
Cw7 i2n vss 2.0e-15
Cw8 i2p vss 1.95e-15
Cw9 o2p vdd 4.0e-15
Cw10 o2n vdd 4.0e-15
Cw11 lp ln 1.0e-16
Cw12 lp clk 2.0e-15
Cw13 ln vss 2.5e-15
Cw14 xlatch_xn xlatch_xp 1.0e-15
Cw15 xlatch_xn vss 2.0e-15
Cw16 xlatch_xp clk 2.05e-15
Cw17 dn dp 1.0e-15
Cw18 dn vdd 1.5e-15
.ends garpix_core
