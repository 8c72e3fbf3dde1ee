.subckt clk_delay in s0 s1 s2 s3 s4 s5 out vdd vss

* input pair, so t0 has the same edge as the taps after it
xpi0 i0 in vdd vdd sg13_lv_pmos w=1u l=0.13u
xni0 i0 in vss vss sg13_lv_nmos w=0.5u l=0.13u
xpi1 t0 i0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xni1 t0 i0 vss vss sg13_lv_nmos w=0.75u l=0.13u

* coarse line, one inverter pair a step
xpa0 h0 t0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ wide, so a selected node's tree load moves its step little
xna0 h0 t0 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpb0 t1 h0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnb0 t1 h0 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpa1 h1 t1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xna1 h1 t1 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpb1 t2 h1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnb1 t2 h1 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpa2 h2 t2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xna2 h2 t2 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpb2 t3 h2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnb2 t3 h2 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpa3 h3 t3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xna3 h3 t3 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpb3 t4 h3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnb3 t4 h3 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpa4 h4 t4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xna4 h4 t4 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpb4 t5 h4 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnb4 t5 h4 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpa5 h5 t5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xna5 h5 t5 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpb5 t6 h5 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnb5 t6 h5 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpa6 h6 t6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xna6 h6 t6 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpb6 t7 h6 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnb6 t7 h6 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpa7 h7 t7 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xna7 h7 t7 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpb7 t8 h7 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnb7 t8 h7 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpa8 h8 t8 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xna8 h8 t8 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpb8 t9 h8 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnb8 t9 h8 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpa9 h9 t9 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xna9 h9 t9 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpb9 t10 h9 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnb9 t10 h9 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpa10 h10 t10 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xna10 h10 t10 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpb10 t11 h10 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnb10 t11 h10 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpa11 h11 t11 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xna11 h11 t11 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpb11 t12 h11 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnb11 t12 h11 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpa12 h12 t12 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xna12 h12 t12 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpb12 t13 h12 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnb12 t13 h12 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpa13 h13 t13 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xna13 h13 t13 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpb13 t14 h13 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnb13 t14 h13 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpa14 h14 t14 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xna14 h14 t14 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpb14 t15 h14 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xnb14 t15 h14 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpa15 h15 t15 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xna15 h15 t15 vss vss sg13_lv_nmos w=0.75u l=0.13u
xpend tend h15 vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ dummy, so the last tap sees the same load
xnend tend h15 vss vss sg13_lv_nmos w=0.75u l=0.13u

* coarse code to gray code ahead of the flops, so a coarse step moves one tree level
xpsb2 sb2 s2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ static, minimum size
xnsb2 sb2 s2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpsb3 sb3 s3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnsb3 sb3 s3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpsb4 sb4 s4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnsb4 sb4 s4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpsb5 sb5 s5 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xnsb5 sb5 s5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xnxa0 s2 sb3 d2 vss sg13_lv_nmos w=0.3u l=0.13u
xpxa0 s2 s3 d2 vdd sg13_lv_pmos w=0.3u l=0.13u
xnxb0 sb2 s3 d2 vss sg13_lv_nmos w=0.3u l=0.13u
xpxb0 sb2 sb3 d2 vdd sg13_lv_pmos w=0.3u l=0.13u
xnxa1 s3 sb4 d3 vss sg13_lv_nmos w=0.3u l=0.13u
xpxa1 s3 s4 d3 vdd sg13_lv_pmos w=0.3u l=0.13u
xnxb1 sb3 s4 d3 vss sg13_lv_nmos w=0.3u l=0.13u
xpxb1 sb3 sb4 d3 vdd sg13_lv_pmos w=0.3u l=0.13u
xnxa2 s4 sb5 d4 vss sg13_lv_nmos w=0.3u l=0.13u
xpxa2 s4 s5 d4 vdd sg13_lv_pmos w=0.3u l=0.13u
xnxb2 sb4 s5 d4 vss sg13_lv_nmos w=0.3u l=0.13u
xpxb2 sb4 sb5 d4 vdd sg13_lv_pmos w=0.3u l=0.13u

* select flops, master open while sel is low, slave clocked by sel itself for a short clock to q
xpck ck sel vdd vdd sg13_lv_pmos w=1u l=0.13u
xnck ck sel vss vss sg13_lv_nmos w=0.5u l=0.13u
xnma0 s0 ck m0 vss sg13_lv_nmos w=0.3u l=0.13u
xpma0 s0 sel m0 vdd sg13_lv_pmos w=0.3u l=0.13u
xpmi0 mb0 m0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnmi0 mb0 m0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpmk0 m0 mb0 vdd vdd sg13_lv_pmos w=0.15u l=1u $ long keepers, which the gates overwrite
xnmk0 m0 mb0 vss vss sg13_lv_nmos w=0.15u l=1u
xnsa0 mb0 sel l0 vss sg13_lv_nmos w=0.3u l=0.13u
xpsa0 mb0 ck l0 vdd sg13_lv_pmos w=0.6u l=0.13u
xpsi0 q0 l0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnsi0 q0 l0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpsk0 l0 q0 vdd vdd sg13_lv_pmos w=0.15u l=1u
xnsk0 l0 q0 vss vss sg13_lv_nmos w=0.15u l=1u
xnma1 s1 ck m1 vss sg13_lv_nmos w=0.3u l=0.13u
xpma1 s1 sel m1 vdd sg13_lv_pmos w=0.3u l=0.13u
xpmi1 mb1 m1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnmi1 mb1 m1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpmk1 m1 mb1 vdd vdd sg13_lv_pmos w=0.15u l=1u
xnmk1 m1 mb1 vss vss sg13_lv_nmos w=0.15u l=1u
xnsa1 mb1 sel l1 vss sg13_lv_nmos w=0.3u l=0.13u
xpsa1 mb1 ck l1 vdd sg13_lv_pmos w=0.6u l=0.13u
xpsi1 q1 l1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnsi1 q1 l1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpsk1 l1 q1 vdd vdd sg13_lv_pmos w=0.15u l=1u
xnsk1 l1 q1 vss vss sg13_lv_nmos w=0.15u l=1u
xnma2 d2 ck m2 vss sg13_lv_nmos w=0.3u l=0.13u
xpma2 d2 sel m2 vdd sg13_lv_pmos w=0.3u l=0.13u
xpmi2 mb2 m2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnmi2 mb2 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpmk2 m2 mb2 vdd vdd sg13_lv_pmos w=0.15u l=1u
xnmk2 m2 mb2 vss vss sg13_lv_nmos w=0.15u l=1u
xnsa2 mb2 sel l2 vss sg13_lv_nmos w=0.3u l=0.13u
xpsa2 mb2 ck l2 vdd sg13_lv_pmos w=0.6u l=0.13u
xpsi2 q2 l2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnsi2 q2 l2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpsk2 l2 q2 vdd vdd sg13_lv_pmos w=0.15u l=1u
xnsk2 l2 q2 vss vss sg13_lv_nmos w=0.15u l=1u
xnma3 d3 ck m3 vss sg13_lv_nmos w=0.3u l=0.13u
xpma3 d3 sel m3 vdd sg13_lv_pmos w=0.3u l=0.13u
xpmi3 mb3 m3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnmi3 mb3 m3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpmk3 m3 mb3 vdd vdd sg13_lv_pmos w=0.15u l=1u
xnmk3 m3 mb3 vss vss sg13_lv_nmos w=0.15u l=1u
xnsa3 mb3 sel l3 vss sg13_lv_nmos w=0.3u l=0.13u
xpsa3 mb3 ck l3 vdd sg13_lv_pmos w=0.6u l=0.13u
xpsi3 q3 l3 vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the widest tree level
xnsi3 q3 l3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpsk3 l3 q3 vdd vdd sg13_lv_pmos w=0.15u l=1u
xnsk3 l3 q3 vss vss sg13_lv_nmos w=0.15u l=1u
xnma4 d4 ck m4 vss sg13_lv_nmos w=0.3u l=0.13u
xpma4 d4 sel m4 vdd sg13_lv_pmos w=0.3u l=0.13u
xpmi4 mb4 m4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnmi4 mb4 m4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpmk4 m4 mb4 vdd vdd sg13_lv_pmos w=0.15u l=1u
xnmk4 m4 mb4 vss vss sg13_lv_nmos w=0.15u l=1u
xnsa4 mb4 sel l4 vss sg13_lv_nmos w=0.3u l=0.13u
xpsa4 mb4 ck l4 vdd sg13_lv_pmos w=0.6u l=0.13u
xpsi4 q4 l4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnsi4 q4 l4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpsk4 l4 q4 vdd vdd sg13_lv_pmos w=0.15u l=1u
xnsk4 l4 q4 vss vss sg13_lv_nmos w=0.15u l=1u
xnma5 s5 ck m5 vss sg13_lv_nmos w=0.3u l=0.13u
xpma5 s5 sel m5 vdd sg13_lv_pmos w=0.3u l=0.13u
xpmi5 mb5 m5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnmi5 mb5 m5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpmk5 m5 mb5 vdd vdd sg13_lv_pmos w=0.15u l=1u
xnmk5 m5 mb5 vss vss sg13_lv_nmos w=0.15u l=1u
xnsa5 mb5 sel l5 vss sg13_lv_nmos w=0.3u l=0.13u
xpsa5 mb5 ck l5 vdd sg13_lv_pmos w=0.6u l=0.13u
xpsi5 q5 l5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnsi5 q5 l5 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpsk5 l5 q5 vdd vdd sg13_lv_pmos w=0.15u l=1u
xnsk5 l5 q5 vss vss sg13_lv_nmos w=0.15u l=1u

* tree select complements
xpcb0 c0b q2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xncb0 c0b q2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpcb1 c1b q3 vdd vdd sg13_lv_pmos w=1u l=0.13u $ drives the widest tree level
xncb1 c1b q3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpcb2 c2b q4 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xncb2 c2b q4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpcb3 c3b q5 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xncb3 c3b q5 vss vss sg13_lv_nmos w=0.3u l=0.13u

* binary tree on the inverted line nodes in gray order, a gate pair and an inverter a level
xnl1_0 h0 c0b m1_0 vss sg13_lv_nmos w=0.15u l=0.13u
xpl1_0 h0 q2 m1_0 vdd sg13_lv_pmos w=0.3u l=0.13u
xnh1_0 h1 q2 m1_0 vss sg13_lv_nmos w=0.15u l=0.13u
xph1_0 h1 c0b m1_0 vdd sg13_lv_pmos w=0.3u l=0.13u
xpn1_0 a1_0 m1_0 vdd vdd sg13_lv_pmos w=0.4u l=0.13u $ small, the line node sees it while selected
xnn1_0 a1_0 m1_0 vss vss sg13_lv_nmos w=0.2u l=0.13u
xnl1_1 h3 c0b m1_1 vss sg13_lv_nmos w=0.15u l=0.13u
xpl1_1 h3 q2 m1_1 vdd sg13_lv_pmos w=0.3u l=0.13u
xnh1_1 h2 q2 m1_1 vss sg13_lv_nmos w=0.15u l=0.13u
xph1_1 h2 c0b m1_1 vdd sg13_lv_pmos w=0.3u l=0.13u
xpn1_1 a1_1 m1_1 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xnn1_1 a1_1 m1_1 vss vss sg13_lv_nmos w=0.2u l=0.13u
xnl1_2 h7 c0b m1_2 vss sg13_lv_nmos w=0.15u l=0.13u
xpl1_2 h7 q2 m1_2 vdd sg13_lv_pmos w=0.3u l=0.13u
xnh1_2 h6 q2 m1_2 vss sg13_lv_nmos w=0.15u l=0.13u
xph1_2 h6 c0b m1_2 vdd sg13_lv_pmos w=0.3u l=0.13u
xpn1_2 a1_2 m1_2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xnn1_2 a1_2 m1_2 vss vss sg13_lv_nmos w=0.2u l=0.13u
xnl1_3 h4 c0b m1_3 vss sg13_lv_nmos w=0.15u l=0.13u
xpl1_3 h4 q2 m1_3 vdd sg13_lv_pmos w=0.3u l=0.13u
xnh1_3 h5 q2 m1_3 vss sg13_lv_nmos w=0.15u l=0.13u
xph1_3 h5 c0b m1_3 vdd sg13_lv_pmos w=0.3u l=0.13u
xpn1_3 a1_3 m1_3 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xnn1_3 a1_3 m1_3 vss vss sg13_lv_nmos w=0.2u l=0.13u
xnl1_4 h15 c0b m1_4 vss sg13_lv_nmos w=0.15u l=0.13u
xpl1_4 h15 q2 m1_4 vdd sg13_lv_pmos w=0.3u l=0.13u
xnh1_4 h14 q2 m1_4 vss sg13_lv_nmos w=0.15u l=0.13u
xph1_4 h14 c0b m1_4 vdd sg13_lv_pmos w=0.3u l=0.13u
xpn1_4 a1_4 m1_4 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xnn1_4 a1_4 m1_4 vss vss sg13_lv_nmos w=0.2u l=0.13u
xnl1_5 h12 c0b m1_5 vss sg13_lv_nmos w=0.15u l=0.13u
xpl1_5 h12 q2 m1_5 vdd sg13_lv_pmos w=0.3u l=0.13u
xnh1_5 h13 q2 m1_5 vss sg13_lv_nmos w=0.15u l=0.13u
xph1_5 h13 c0b m1_5 vdd sg13_lv_pmos w=0.3u l=0.13u
xpn1_5 a1_5 m1_5 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xnn1_5 a1_5 m1_5 vss vss sg13_lv_nmos w=0.2u l=0.13u
xnl1_6 h8 c0b m1_6 vss sg13_lv_nmos w=0.15u l=0.13u
xpl1_6 h8 q2 m1_6 vdd sg13_lv_pmos w=0.3u l=0.13u
xnh1_6 h9 q2 m1_6 vss sg13_lv_nmos w=0.15u l=0.13u
xph1_6 h9 c0b m1_6 vdd sg13_lv_pmos w=0.3u l=0.13u
xpn1_6 a1_6 m1_6 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xnn1_6 a1_6 m1_6 vss vss sg13_lv_nmos w=0.2u l=0.13u
xnl1_7 h11 c0b m1_7 vss sg13_lv_nmos w=0.15u l=0.13u
xpl1_7 h11 q2 m1_7 vdd sg13_lv_pmos w=0.3u l=0.13u
xnh1_7 h10 q2 m1_7 vss sg13_lv_nmos w=0.15u l=0.13u
xph1_7 h10 c0b m1_7 vdd sg13_lv_pmos w=0.3u l=0.13u
xpn1_7 a1_7 m1_7 vdd vdd sg13_lv_pmos w=0.4u l=0.13u
xnn1_7 a1_7 m1_7 vss vss sg13_lv_nmos w=0.2u l=0.13u
xnl2_0 a1_0 c1b m2_0 vss sg13_lv_nmos w=0.5u l=0.13u
xpl2_0 a1_0 q3 m2_0 vdd sg13_lv_pmos w=1u l=0.13u
xnh2_0 a1_1 q3 m2_0 vss sg13_lv_nmos w=0.5u l=0.13u
xph2_0 a1_1 c1b m2_0 vdd sg13_lv_pmos w=1u l=0.13u
xpn2_0 a2_0 m2_0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnn2_0 a2_0 m2_0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw2_0 m2_0 vss cparasitic c=2f
xnl2_1 a1_2 c1b m2_1 vss sg13_lv_nmos w=0.5u l=0.13u
xpl2_1 a1_2 q3 m2_1 vdd sg13_lv_pmos w=1u l=0.13u
xnh2_1 a1_3 q3 m2_1 vss sg13_lv_nmos w=0.5u l=0.13u
xph2_1 a1_3 c1b m2_1 vdd sg13_lv_pmos w=1u l=0.13u
xpn2_1 a2_1 m2_1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnn2_1 a2_1 m2_1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw2_1 m2_1 vss cparasitic c=2f
xnl2_2 a1_4 c1b m2_2 vss sg13_lv_nmos w=0.5u l=0.13u
xpl2_2 a1_4 q3 m2_2 vdd sg13_lv_pmos w=1u l=0.13u
xnh2_2 a1_5 q3 m2_2 vss sg13_lv_nmos w=0.5u l=0.13u
xph2_2 a1_5 c1b m2_2 vdd sg13_lv_pmos w=1u l=0.13u
xpn2_2 a2_2 m2_2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnn2_2 a2_2 m2_2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw2_2 m2_2 vss cparasitic c=2f
xnl2_3 a1_6 c1b m2_3 vss sg13_lv_nmos w=0.5u l=0.13u
xpl2_3 a1_6 q3 m2_3 vdd sg13_lv_pmos w=1u l=0.13u
xnh2_3 a1_7 q3 m2_3 vss sg13_lv_nmos w=0.5u l=0.13u
xph2_3 a1_7 c1b m2_3 vdd sg13_lv_pmos w=1u l=0.13u
xpn2_3 a2_3 m2_3 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnn2_3 a2_3 m2_3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw2_3 m2_3 vss cparasitic c=2f
xnl3_0 a2_0 c2b m3_0 vss sg13_lv_nmos w=0.5u l=0.13u
xpl3_0 a2_0 q4 m3_0 vdd sg13_lv_pmos w=1u l=0.13u
xnh3_0 a2_1 q4 m3_0 vss sg13_lv_nmos w=0.5u l=0.13u
xph3_0 a2_1 c2b m3_0 vdd sg13_lv_pmos w=1u l=0.13u
xpn3_0 a3_0 m3_0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnn3_0 a3_0 m3_0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw3_0 m3_0 vss cparasitic c=3f
xnl3_1 a2_2 c2b m3_1 vss sg13_lv_nmos w=0.5u l=0.13u
xpl3_1 a2_2 q4 m3_1 vdd sg13_lv_pmos w=1u l=0.13u
xnh3_1 a2_3 q4 m3_1 vss sg13_lv_nmos w=0.5u l=0.13u
xph3_1 a2_3 c2b m3_1 vdd sg13_lv_pmos w=1u l=0.13u
xpn3_1 a3_1 m3_1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnn3_1 a3_1 m3_1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xw3_1 m3_1 vss cparasitic c=3f
xnl4_0 a3_0 c3b m4_0 vss sg13_lv_nmos w=0.5u l=0.13u
xpl4_0 a3_0 q5 m4_0 vdd sg13_lv_pmos w=1u l=0.13u
xnh4_0 a3_1 q5 m4_0 vss sg13_lv_nmos w=0.5u l=0.13u
xph4_0 a3_1 c3b m4_0 vdd sg13_lv_pmos w=1u l=0.13u
xpn4_0 sel m4_0 vdd vdd sg13_lv_pmos w=2u l=0.13u $ drives the flop clocks and the fine stage
xnn4_0 sel m4_0 vss vss sg13_lv_nmos w=1u l=0.13u
xw4_0 m4_0 vss cparasitic c=4f

* fine stage, metal-insulator-metal loads switched while the fine node is low
xpf f sel vdd vdd sg13_lv_pmos w=1u l=0.13u
xnf f sel vss vss sg13_lv_nmos w=0.5u l=0.13u
xcf0 f x0 cap_cmim w=1.4u l=1.4u $ about 20 ps at slow, a quarter of the coarse step
xsf0 x0 q0 vss vss sg13_lv_nmos w=1u l=0.13u $ a few ps of rc with its load
xcf1 f x1 cap_cmim w=2u l=2u
xsf1 x1 q1 vss vss sg13_lv_nmos w=2u l=0.13u
xwf f vss cparasitic c=1f

* output stage
xpg g f vdd vdd sg13_lv_pmos w=3u l=0.13u $ fanout three into the output stage
xng g f vss vss sg13_lv_nmos w=1.5u l=0.13u
xpo out g vdd vdd sg13_lv_pmos w=10u l=0.13u $ about 60 ff of two mux clock pins and wire
xno out g vss vss sg13_lv_nmos w=5u l=0.13u
xwo out vss cparasitic c=5f
.ends
