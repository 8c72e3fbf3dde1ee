.subckt slicer inp inn ck d0 d1 d2 d3 d4 d5 d6 d7 q qb vdd vss

* clock inversion, the pmos tail conducts while ck is high
xckp ckb ck vdd vdd sg13_lv_pmos w=6u l=0.13u
xckn ckb ck vss vss sg13_lv_nmos w=3u l=0.13u
xwck ckb vss cparasitic c=3f

* integrating input stage, pmos for the low common mode
xtail tail ckb vdd vdd sg13_lv_pmos w=5u l=0.13u
xin1 x1 inp tail vdd sg13_lv_pmos w=3u l=0.13u $ near 8 fF of gate, offset sigma inside the trim range
xin2 x2 inn tail vdd sg13_lv_pmos w=3u l=0.13u

* threshold pair, a copy of the input pair so the threshold follows the dac voltage one to one
xdac1 x1 g1 tail vdd sg13_lv_pmos w=3u l=0.13u
xdac2 x2 g2 tail vdd sg13_lv_pmos w=3u l=0.13u

xrx1 x1 ckb vss vss sg13_lv_nmos w=0.6u l=0.13u
xrx2 x2 ckb vss vss sg13_lv_nmos w=0.6u l=0.13u
xwx1 x1 vss cparasitic c=1f
xwx2 x2 vss cparasitic c=1f

* nmos strongarm on the rising integrator outputs, outputs reset high while ck is low
xm1 y1 x1 vss vss sg13_lv_nmos w=4u l=0.13u
xm2 y2 x2 vss vss sg13_lv_nmos w=4u l=0.13u
xln1 out1 out2 y1 vss sg13_lv_nmos w=1.5u l=0.13u
xln2 out2 out1 y2 vss sg13_lv_nmos w=1.5u l=0.13u
xlp1 out1 out2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xlp2 out2 out1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xro1 out1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xro2 out2 ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xry1 y1 ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ a floating y node remembers the last decision
xry2 y2 ck vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xwo1 out1 vss cparasitic c=1f
xwo2 out2 vss cparasitic c=1f

* output latch, the falling side pulls its own output up and the other one down
xsetp set out2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xsetn set out2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xresp reset out1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xresn reset out1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xqu q out2 vdd vdd sg13_lv_pmos w=2u l=0.13u
xqd q reset vss vss sg13_lv_nmos w=1u l=0.13u
xbu qb out1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xbd qb set vss vss sg13_lv_nmos w=1u l=0.13u

* weak keeper
xkp1 q qb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xkn1 q qb vss vss sg13_lv_nmos w=0.3u l=0.13u
xkp2 qb q vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xkn2 qb q vss vss sg13_lv_nmos w=0.3u l=0.13u
xwq q vss cparasitic c=5f
xwqb qb vss cparasitic c=5f

* code drivers, n is the inverted bit and p the bit
xn0p n0 d0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn0n n0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xn1p n1 d1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn1n n1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xn2p n2 d2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn2n n2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xn3p n3 d3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xn3n n3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xn4p n4 d4 vdd vdd sg13_lv_pmos w=3u l=0.13u
xn4n n4 d4 vss vss sg13_lv_nmos w=1u l=0.13u
xn5p n5 d5 vdd vdd sg13_lv_pmos w=6u l=0.13u
xn5n n5 d5 vss vss sg13_lv_nmos w=2u l=0.13u
xn6p n6 d6 vdd vdd sg13_lv_pmos w=12u l=0.13u $ ladder error scales with bit weight times driver resistance
xn6n n6 d6 vss vss sg13_lv_nmos w=4u l=0.13u
xn7p n7 d7 vdd vdd sg13_lv_pmos w=12u l=0.13u
xn7n n7 d7 vss vss sg13_lv_nmos w=4u l=0.13u

xp0p p0 n0 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xp0n p0 n0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp1p p1 n1 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xp1n p1 n1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp2p p2 n2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xp2n p2 n2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3p p3 n3 vdd vdd sg13_lv_pmos w=1.5u l=0.13u
xp3n p3 n3 vss vss sg13_lv_nmos w=0.5u l=0.13u
xp4p p4 n4 vdd vdd sg13_lv_pmos w=3u l=0.13u
xp4n p4 n4 vss vss sg13_lv_nmos w=1u l=0.13u
xp5p p5 n5 vdd vdd sg13_lv_pmos w=6u l=0.13u
xp5n p5 n5 vss vss sg13_lv_nmos w=2u l=0.13u
xp6p p6 n6 vdd vdd sg13_lv_pmos w=12u l=0.13u
xp6n p6 n6 vss vss sg13_lv_nmos w=4u l=0.13u
xp7p p7 n7 vdd vdd sg13_lv_pmos w=12u l=0.13u
xp7n p7 n7 vss vss sg13_lv_nmos w=4u l=0.13u

* r-2r ladders in offset binary, the positive one takes the code with d7 inverted and
* the negative one its complement, so their difference is 2 code vdd / 256 and their sum vdd
xtp0a vss tp0 vss rppd w=0.5u l=76u
xtp0b tp0 ap0 vss rppd w=0.5u l=76u
xlp0a p0 lp0 vss rppd w=0.5u l=76u
xlp0b lp0 ap0 vss rppd w=0.5u l=76u
xrp0 ap0 ap1 vss rppd w=0.5u l=76u
xlp1a p1 lp1 vss rppd w=0.5u l=76u
xlp1b lp1 ap1 vss rppd w=0.5u l=76u
xrp1 ap1 ap2 vss rppd w=0.5u l=76u
xlp2a p2 lp2 vss rppd w=0.5u l=76u
xlp2b lp2 ap2 vss rppd w=0.5u l=76u
xrp2 ap2 ap3 vss rppd w=0.5u l=76u
xlp3a p3 lp3 vss rppd w=0.5u l=76u
xlp3b lp3 ap3 vss rppd w=0.5u l=76u
xrp3 ap3 ap4 vss rppd w=0.5u l=76u
xlp4a p4 lp4 vss rppd w=0.5u l=76u
xlp4b lp4 ap4 vss rppd w=0.5u l=76u
xrp4 ap4 ap5 vss rppd w=0.5u l=76u
xlp5a p5 lp5 vss rppd w=0.5u l=76u
xlp5b lp5 ap5 vss rppd w=0.5u l=76u
xrp5 ap5 ap6 vss rppd w=0.5u l=76u
xlp6a p6 lp6 vss rppd w=0.5u l=76u
xlp6b lp6 ap6 vss rppd w=0.5u l=76u
xrp6 ap6 g2 vss rppd w=0.5u l=76u
xlp7a n7 lp7 vss rppd w=0.5u l=76u
xlp7b lp7 g2 vss rppd w=0.5u l=76u

xtn0a vdd tn0 vss rppd w=0.5u l=76u
xtn0b tn0 an0 vss rppd w=0.5u l=76u
xln0a n0 ln0 vss rppd w=0.5u l=76u
xln0b ln0 an0 vss rppd w=0.5u l=76u
xrn0 an0 an1 vss rppd w=0.5u l=76u
xln1a n1 ln1 vss rppd w=0.5u l=76u
xln1b ln1 an1 vss rppd w=0.5u l=76u
xrn1 an1 an2 vss rppd w=0.5u l=76u
xln2a n2 ln2 vss rppd w=0.5u l=76u
xln2b ln2 an2 vss rppd w=0.5u l=76u
xrn2 an2 an3 vss rppd w=0.5u l=76u
xln3a n3 ln3 vss rppd w=0.5u l=76u
xln3b ln3 an3 vss rppd w=0.5u l=76u
xrn3 an3 an4 vss rppd w=0.5u l=76u
xln4a n4 ln4 vss rppd w=0.5u l=76u
xln4b ln4 an4 vss rppd w=0.5u l=76u
xrn4 an4 an5 vss rppd w=0.5u l=76u
xln5a n5 ln5 vss rppd w=0.5u l=76u
xln5b ln5 an5 vss rppd w=0.5u l=76u
xrn5 an5 an6 vss rppd w=0.5u l=76u
xln6a n6 ln6 vss rppd w=0.5u l=76u
xln6b ln6 an6 vss rppd w=0.5u l=76u
xrn6 an6 g1 vss rppd w=0.5u l=76u
xln7a p7 ln7 vss rppd w=0.5u l=76u
xln7b ln7 g1 vss rppd w=0.5u l=76u

* level shift to the input common mode, ladder weight 0.31 and about 0.23 vdd
xug2 vdd g2 vss rppd w=0.5u l=304u
xdg2 g2 vss vss rppd w=0.5u l=76u m=2
xug1 vdd g1 vss rppd w=0.5u l=304u
xdg1 g1 vss vss rppd w=0.5u l=76u m=2

* hold the threshold gates against kickback
xcg1 g1 vss cap_cmim w=8u l=8u
xcg2 g2 vss cap_cmim w=8u l=8u
xwg1 g1 vss cparasitic c=5f
xwg2 g2 vss cparasitic c=5f
.ends
