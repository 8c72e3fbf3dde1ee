* hand-written flat extraction of a differential pair for the finger merge tests
.subckt pair inp inn outp outn tail vdd vss
X0 outp inp tail vss sg13_lv_nmos ad=0.5p pd=3u as=0.8p ps=4u w=2u l=0.13u pre_layout=0
X1 tail inp outp vss sg13_lv_nmos ad=0.8p pd=4u as=0.7p ps=3.5u w=2u l=0.13u pre_layout=0
X2 outn inn tail vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X3 outn inn tail vss sg13_lv_nmos ad=0.3p pd=2u as=0.3p ps=2u w=1u l=0.13u pre_layout=0
X4 outn inp tail vss sg13_lv_nmos ad=0.5p pd=3u as=0.5p ps=3u w=2u l=0.13u pre_layout=0
X5 tail vdd vss vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u m=2 pre_layout=0
X6 vss vdd tail vss sg13_lv_nmos ad=1p pd=5u as=1p ps=5u w=4u l=0.5u pre_layout=0
X7 vss outp vss rppd l=5u w=1u b=0
X8 outn vss vss rppd l=5u w=1u b=0
X9 vdd vss vss rppd l=20u w=0.5u b=2 ps=0.18u
C0 outp vss 1.5f
C1 vss outp 0.5f
C2 outp outn 0.25f
C3 tail vss 12.5f
Rfloat0 net_1 0 1e15
.ends pair
