.subckt clk_delay in s0 s1 s2 s3 out vdd vss

* input pair, so t0 has the same edge as the taps after it
xpi0 i0 in vdd vdd sg13_lv_pmos w=1u l=0.13u
xni0 i0 in vss vss sg13_lv_nmos w=0.5u l=0.13u
xpi1 t0 i0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xni1 t0 i0 vss vss sg13_lv_nmos w=0.5u l=0.13u

* delay line, one inverter pair a step, every inverter the same size
xpa0 h0 t0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xna0 h0 t0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpb0 t1 h0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb0 t1 h0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa1 h1 t1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xna1 h1 t1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpb1 t2 h1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb1 t2 h1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa2 h2 t2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xna2 h2 t2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpb2 t3 h2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb2 t3 h2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa3 h3 t3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xna3 h3 t3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpb3 t4 h3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb3 t4 h3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa4 h4 t4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xna4 h4 t4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpb4 t5 h4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb4 t5 h4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa5 h5 t5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xna5 h5 t5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpb5 t6 h5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb5 t6 h5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa6 h6 t6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xna6 h6 t6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpb6 t7 h6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb6 t7 h6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa7 h7 t7 vdd vdd sg13_lv_pmos w=1u l=0.13u
xna7 h7 t7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpb7 t8 h7 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb7 t8 h7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa8 h8 t8 vdd vdd sg13_lv_pmos w=1u l=0.13u
xna8 h8 t8 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpb8 t9 h8 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb8 t9 h8 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa9 h9 t9 vdd vdd sg13_lv_pmos w=1u l=0.13u
xna9 h9 t9 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpb9 t10 h9 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb9 t10 h9 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa10 h10 t10 vdd vdd sg13_lv_pmos w=1u l=0.13u
xna10 h10 t10 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpb10 t11 h10 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb10 t11 h10 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa11 h11 t11 vdd vdd sg13_lv_pmos w=1u l=0.13u
xna11 h11 t11 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpb11 t12 h11 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb11 t12 h11 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa12 h12 t12 vdd vdd sg13_lv_pmos w=1u l=0.13u
xna12 h12 t12 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpb12 t13 h12 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb12 t13 h12 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa13 h13 t13 vdd vdd sg13_lv_pmos w=1u l=0.13u
xna13 h13 t13 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpb13 t14 h13 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb13 t14 h13 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpa14 h14 t14 vdd vdd sg13_lv_pmos w=1u l=0.13u
xna14 h14 t14 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpb14 t15 h14 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnb14 t15 h14 vss vss sg13_lv_nmos w=0.5u l=0.13u

* dummy stage, so the last tap sees the same load as the others
xpend hend t15 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnend hend t15 vss vss sg13_lv_nmos w=0.5u l=0.13u

* tap buffers, so a chain node's load does not depend on which taps the mux selects
xpt0 u0 t0 vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ half size, a full one would lengthen the step
xnt0 u0 t0 vss vss sg13_lv_nmos w=0.25u l=0.13u
xpt1 u1 t1 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnt1 u1 t1 vss vss sg13_lv_nmos w=0.25u l=0.13u
xpt2 u2 t2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnt2 u2 t2 vss vss sg13_lv_nmos w=0.25u l=0.13u
xpt3 u3 t3 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnt3 u3 t3 vss vss sg13_lv_nmos w=0.25u l=0.13u
xpt4 u4 t4 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnt4 u4 t4 vss vss sg13_lv_nmos w=0.25u l=0.13u
xpt5 u5 t5 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnt5 u5 t5 vss vss sg13_lv_nmos w=0.25u l=0.13u
xpt6 u6 t6 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnt6 u6 t6 vss vss sg13_lv_nmos w=0.25u l=0.13u
xpt7 u7 t7 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnt7 u7 t7 vss vss sg13_lv_nmos w=0.25u l=0.13u
xpt8 u8 t8 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnt8 u8 t8 vss vss sg13_lv_nmos w=0.25u l=0.13u
xpt9 u9 t9 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnt9 u9 t9 vss vss sg13_lv_nmos w=0.25u l=0.13u
xpt10 u10 t10 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnt10 u10 t10 vss vss sg13_lv_nmos w=0.25u l=0.13u
xpt11 u11 t11 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnt11 u11 t11 vss vss sg13_lv_nmos w=0.25u l=0.13u
xpt12 u12 t12 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnt12 u12 t12 vss vss sg13_lv_nmos w=0.25u l=0.13u
xpt13 u13 t13 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnt13 u13 t13 vss vss sg13_lv_nmos w=0.25u l=0.13u
xpt14 u14 t14 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnt14 u14 t14 vss vss sg13_lv_nmos w=0.25u l=0.13u
xpt15 u15 t15 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnt15 u15 t15 vss vss sg13_lv_nmos w=0.25u l=0.13u

* select complements
xps0 s0b s0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xns0 s0b s0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xps1 s1b s1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xns1 s1b s1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xps2 s2b s2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xns2 s2b s2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xps3 s3b s3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xns3 s3b s3 vss vss sg13_lv_nmos w=0.5u l=0.13u

* binary mux tree, a transmission gate pair and an inverter per level,
* so every tap passes the same five inverters and four gates
* level 1, s0
xnl1_0 u0 s0b m1_0 vss sg13_lv_nmos w=0.5u l=0.13u
xpl1_0 u0 s0 m1_0 vdd sg13_lv_pmos w=1u l=0.13u
xnh1_0 u1 s0 m1_0 vss sg13_lv_nmos w=0.5u l=0.13u
xph1_0 u1 s0b m1_0 vdd sg13_lv_pmos w=1u l=0.13u
xpm1_0 a1_0 m1_0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnm1_0 a1_0 m1_0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw1_0 m1_0 vss cparasitic c=1f
xnl1_1 u2 s0b m1_1 vss sg13_lv_nmos w=0.5u l=0.13u
xpl1_1 u2 s0 m1_1 vdd sg13_lv_pmos w=1u l=0.13u
xnh1_1 u3 s0 m1_1 vss sg13_lv_nmos w=0.5u l=0.13u
xph1_1 u3 s0b m1_1 vdd sg13_lv_pmos w=1u l=0.13u
xpm1_1 a1_1 m1_1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnm1_1 a1_1 m1_1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw1_1 m1_1 vss cparasitic c=1f
xnl1_2 u4 s0b m1_2 vss sg13_lv_nmos w=0.5u l=0.13u
xpl1_2 u4 s0 m1_2 vdd sg13_lv_pmos w=1u l=0.13u
xnh1_2 u5 s0 m1_2 vss sg13_lv_nmos w=0.5u l=0.13u
xph1_2 u5 s0b m1_2 vdd sg13_lv_pmos w=1u l=0.13u
xpm1_2 a1_2 m1_2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnm1_2 a1_2 m1_2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw1_2 m1_2 vss cparasitic c=1f
xnl1_3 u6 s0b m1_3 vss sg13_lv_nmos w=0.5u l=0.13u
xpl1_3 u6 s0 m1_3 vdd sg13_lv_pmos w=1u l=0.13u
xnh1_3 u7 s0 m1_3 vss sg13_lv_nmos w=0.5u l=0.13u
xph1_3 u7 s0b m1_3 vdd sg13_lv_pmos w=1u l=0.13u
xpm1_3 a1_3 m1_3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnm1_3 a1_3 m1_3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw1_3 m1_3 vss cparasitic c=1f
xnl1_4 u8 s0b m1_4 vss sg13_lv_nmos w=0.5u l=0.13u
xpl1_4 u8 s0 m1_4 vdd sg13_lv_pmos w=1u l=0.13u
xnh1_4 u9 s0 m1_4 vss sg13_lv_nmos w=0.5u l=0.13u
xph1_4 u9 s0b m1_4 vdd sg13_lv_pmos w=1u l=0.13u
xpm1_4 a1_4 m1_4 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnm1_4 a1_4 m1_4 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw1_4 m1_4 vss cparasitic c=1f
xnl1_5 u10 s0b m1_5 vss sg13_lv_nmos w=0.5u l=0.13u
xpl1_5 u10 s0 m1_5 vdd sg13_lv_pmos w=1u l=0.13u
xnh1_5 u11 s0 m1_5 vss sg13_lv_nmos w=0.5u l=0.13u
xph1_5 u11 s0b m1_5 vdd sg13_lv_pmos w=1u l=0.13u
xpm1_5 a1_5 m1_5 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnm1_5 a1_5 m1_5 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw1_5 m1_5 vss cparasitic c=1f
xnl1_6 u12 s0b m1_6 vss sg13_lv_nmos w=0.5u l=0.13u
xpl1_6 u12 s0 m1_6 vdd sg13_lv_pmos w=1u l=0.13u
xnh1_6 u13 s0 m1_6 vss sg13_lv_nmos w=0.5u l=0.13u
xph1_6 u13 s0b m1_6 vdd sg13_lv_pmos w=1u l=0.13u
xpm1_6 a1_6 m1_6 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnm1_6 a1_6 m1_6 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw1_6 m1_6 vss cparasitic c=1f
xnl1_7 u14 s0b m1_7 vss sg13_lv_nmos w=0.5u l=0.13u
xpl1_7 u14 s0 m1_7 vdd sg13_lv_pmos w=1u l=0.13u
xnh1_7 u15 s0 m1_7 vss sg13_lv_nmos w=0.5u l=0.13u
xph1_7 u15 s0b m1_7 vdd sg13_lv_pmos w=1u l=0.13u
xpm1_7 a1_7 m1_7 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnm1_7 a1_7 m1_7 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw1_7 m1_7 vss cparasitic c=1f
* level 2, s1
xnl2_0 a1_0 s1b m2_0 vss sg13_lv_nmos w=0.5u l=0.13u
xpl2_0 a1_0 s1 m2_0 vdd sg13_lv_pmos w=1u l=0.13u
xnh2_0 a1_1 s1 m2_0 vss sg13_lv_nmos w=0.5u l=0.13u
xph2_0 a1_1 s1b m2_0 vdd sg13_lv_pmos w=1u l=0.13u
xpm2_0 a2_0 m2_0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnm2_0 a2_0 m2_0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw2_0 m2_0 vss cparasitic c=2f
xnl2_1 a1_2 s1b m2_1 vss sg13_lv_nmos w=0.5u l=0.13u
xpl2_1 a1_2 s1 m2_1 vdd sg13_lv_pmos w=1u l=0.13u
xnh2_1 a1_3 s1 m2_1 vss sg13_lv_nmos w=0.5u l=0.13u
xph2_1 a1_3 s1b m2_1 vdd sg13_lv_pmos w=1u l=0.13u
xpm2_1 a2_1 m2_1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnm2_1 a2_1 m2_1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw2_1 m2_1 vss cparasitic c=2f
xnl2_2 a1_4 s1b m2_2 vss sg13_lv_nmos w=0.5u l=0.13u
xpl2_2 a1_4 s1 m2_2 vdd sg13_lv_pmos w=1u l=0.13u
xnh2_2 a1_5 s1 m2_2 vss sg13_lv_nmos w=0.5u l=0.13u
xph2_2 a1_5 s1b m2_2 vdd sg13_lv_pmos w=1u l=0.13u
xpm2_2 a2_2 m2_2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnm2_2 a2_2 m2_2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw2_2 m2_2 vss cparasitic c=2f
xnl2_3 a1_6 s1b m2_3 vss sg13_lv_nmos w=0.5u l=0.13u
xpl2_3 a1_6 s1 m2_3 vdd sg13_lv_pmos w=1u l=0.13u
xnh2_3 a1_7 s1 m2_3 vss sg13_lv_nmos w=0.5u l=0.13u
xph2_3 a1_7 s1b m2_3 vdd sg13_lv_pmos w=1u l=0.13u
xpm2_3 a2_3 m2_3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnm2_3 a2_3 m2_3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw2_3 m2_3 vss cparasitic c=2f
* level 3, s2
xnl3_0 a2_0 s2b m3_0 vss sg13_lv_nmos w=0.5u l=0.13u
xpl3_0 a2_0 s2 m3_0 vdd sg13_lv_pmos w=1u l=0.13u
xnh3_0 a2_1 s2 m3_0 vss sg13_lv_nmos w=0.5u l=0.13u
xph3_0 a2_1 s2b m3_0 vdd sg13_lv_pmos w=1u l=0.13u
xpm3_0 a3_0 m3_0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnm3_0 a3_0 m3_0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw3_0 m3_0 vss cparasitic c=3f
xnl3_1 a2_2 s2b m3_1 vss sg13_lv_nmos w=0.5u l=0.13u
xpl3_1 a2_2 s2 m3_1 vdd sg13_lv_pmos w=1u l=0.13u
xnh3_1 a2_3 s2 m3_1 vss sg13_lv_nmos w=0.5u l=0.13u
xph3_1 a2_3 s2b m3_1 vdd sg13_lv_pmos w=1u l=0.13u
xpm3_1 a3_1 m3_1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnm3_1 a3_1 m3_1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw3_1 m3_1 vss cparasitic c=3f
* level 4, s3
xnl4_0 a3_0 s3b m4_0 vss sg13_lv_nmos w=0.5u l=0.13u
xpl4_0 a3_0 s3 m4_0 vdd sg13_lv_pmos w=1u l=0.13u
xnh4_0 a3_1 s3 m4_0 vss sg13_lv_nmos w=0.5u l=0.13u
xph4_0 a3_1 s3b m4_0 vdd sg13_lv_pmos w=1u l=0.13u
xpm4_0 sel m4_0 vdd vdd sg13_lv_pmos w=3u l=0.13u $ drives the output stage at fanout three
xnm4_0 sel m4_0 vss vss sg13_lv_nmos w=1.5u l=0.13u
xw4_0 m4_0 vss cparasitic c=4f

* output stage
xpo out sel vdd vdd sg13_lv_pmos w=10u l=0.13u $ about 60 ff of two mux clock pins and wire
xno out sel vss vss sg13_lv_nmos w=5u l=0.13u
xwo out vss cparasitic c=5f
.ends
