.subckt slicer inp inn ck d0 d1 d2 d3 d4 d5 d6 d7 q qb vdd vss

* clock inversion for the integrator reset, sized as before so the clock sees the same load
xckp ckb ck vdd vdd sg13_lv_pmos w=8u l=0.13u
xckn ckb ck vss vss sg13_lv_nmos w=4u l=0.13u
xwck ckb vss cparasitic c=3f

* tail bias, one diode per slicer
xbd bias bias vdd vdd sg13_lv_pmos w=2u l=0.5u $ one eighth of a tail source
xrb bias vss vss rppd w=0.5u l=75u $ about 40 kohm, 10 ua
xcb bias vdd cap_cmim w=6u l=6u $ holds the sources' gate against the drain steps
xwb bias vss cparasitic c=2f

* integrating input stage and threshold pair, pmos for the low common mode. Each device
* has its own current source, on in both clock phases, and a resistor between the two
* sources of a pair. A pair's current then does not depend on its gates' common mode, so
* the threshold pair's gain against the input pair's stays the same when the ctle's
* output common mode moves, in level, with the data or from the kickback. The resistor
* keeps the pairs from steering fully below the dac's full scale
xt1 s1 bias vdd vdd sg13_lv_pmos w=16u l=0.5u $ about 80 ua, 0.17 v above the input pair at slow
xt2 s2 bias vdd vdd sg13_lv_pmos w=16u l=0.5u
xrs s1 s2 vss rppd w=1u l=8u $ about 2 kohm, full scale near 360 mv
xin1 x1 inp s1 vdd sg13_lv_pmos w=4u l=0.13u $ offset sigma inside the trim range, 10 ff of input
xin2 x2 inn s2 vdd sg13_lv_pmos w=4u l=0.13u

xtg1 sg1 bias vdd vdd sg13_lv_pmos w=16u l=0.5u $ a copy of the input pair and its sources
xtg2 sg2 bias vdd vdd sg13_lv_pmos w=16u l=0.5u
xrsg sg1 sg2 vss rppd w=1u l=8u
xdac1 x1 g1 sg1 vdd sg13_lv_pmos w=4u l=0.13u
xdac2 x2 g2 sg2 vdd sg13_lv_pmos w=4u l=0.13u
xws1 s1 vss cparasitic c=1f
xws2 s2 vss cparasitic c=1f
xwsg1 sg1 vss cparasitic c=1f
xwsg2 sg2 vss cparasitic c=1f

* the reset devices carry the four sources' current while ck is low
xrx1 x1 ckb vss vss sg13_lv_nmos w=2u l=0.13u
xrx2 x2 ckb vss vss sg13_lv_nmos w=2u l=0.13u
xex x1 ckb x2 vss sg13_lv_nmos w=1u l=0.13u
xwx1 x1 vss cparasitic c=1f
xwx2 x2 vss cparasitic c=1f
* the lane's operating point can find ck high, where the sources push the integrating
* nodes into nodes with no dc path, so each has a long nmos diode to vss. It conducts
* only above an nmos threshold, late in an integration, and adds about 5 ff of gate
xlk1 x1 x1 vss vss sg13_lv_nmos w=0.15u l=4u
xlk2 x2 x2 vss vss sg13_lv_nmos w=0.15u l=4u

* nmos strongarm on the rising integrator outputs, reset high while ck is low
xm1 y1 x1 vss vss sg13_lv_nmos w=6u l=0.13u
xm2 y2 x2 vss vss sg13_lv_nmos w=6u l=0.13u
xln1 out1 out2 y1 vss sg13_lv_nmos w=4u l=0.13u
xln2 out2 out1 y2 vss sg13_lv_nmos w=4u l=0.13u
xlp1 out1 out2 vdd vdd sg13_lv_pmos w=3u l=0.13u
xlp2 out2 out1 vdd vdd sg13_lv_pmos w=3u l=0.13u
xro1 out1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xro2 out2 ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xry1 y1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xry2 y2 ck vdd vdd sg13_lv_pmos w=1u l=0.13u

* the reset devices leave a few mV between the two sides after half a period, which
* the next decision would inherit, so each pair is also shorted
xeo out1 ck out2 vdd sg13_lv_pmos w=1u l=0.13u
xey y1 ck y2 vdd sg13_lv_pmos w=1u l=0.13u
xwo1 out1 vss cparasitic c=1f
xwo2 out2 vss cparasitic c=1f

* the comparator sees only these two inverters, whose load does not depend on the
* latch state, so the last decision cannot pull on the next one
xsp set out2 vdd vdd sg13_lv_pmos w=1u l=0.13u $ trip point below the latch's metastable level
xsn set out2 vss vss sg13_lv_nmos w=1u l=0.13u
xrp reset out1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xrn reset out1 vss vss sg13_lv_nmos w=1u l=0.13u
xbp setb set vdd vdd sg13_lv_pmos w=1u l=0.13u
xbn setb set vss vss sg13_lv_nmos w=0.5u l=0.13u

* set-reset output, q driven only while one side has decided and held by a weak
* feedback inverter through the reset half cycle
xqp q setb vdd vdd sg13_lv_pmos w=4u l=0.13u $ decoder input and wire, about 20 ff
xqn q reset vss vss sg13_lv_nmos w=2u l=0.13u
xip qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
xin qb q vss vss sg13_lv_nmos w=0.5u l=0.13u
xfp q qb vdd vdd sg13_lv_pmos w=0.3u l=0.3u
xfn q qb vss vss sg13_lv_nmos w=0.3u l=0.3u
xwq q vss cparasitic c=3f
xwqb qb vss cparasitic c=2f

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

* r-2r ladders in offset binary, each 2r leg one resistor of twice the length, the
* positive one takes the code with d7 inverted and the negative one its complement
xtp vss ap0 vss rppd w=0.5u l=152u
xlp0 p0 ap0 vss rppd w=0.5u l=152u
xrp0 ap0 ap1 vss rppd w=0.5u l=76u
xlp1 p1 ap1 vss rppd w=0.5u l=152u
xrp1 ap1 ap2 vss rppd w=0.5u l=76u
xlp2 p2 ap2 vss rppd w=0.5u l=152u
xrp2 ap2 ap3 vss rppd w=0.5u l=76u
xlp3 p3 ap3 vss rppd w=0.5u l=152u
xrp3 ap3 ap4 vss rppd w=0.5u l=76u
xlp4 p4 ap4 vss rppd w=0.5u l=152u
xrp4 ap4 ap5 vss rppd w=0.5u l=76u
xlp5 p5 ap5 vss rppd w=0.5u l=152u
xrp5 ap5 ap6 vss rppd w=0.5u l=76u
xlp6 p6 ap6 vss rppd w=0.5u l=152u
xrp6 ap6 g2 vss rppd w=0.5u l=76u
xlp7 n7 g2 vss rppd w=0.5u l=152u

xtn vdd an0 vss rppd w=0.5u l=152u
xln0 n0 an0 vss rppd w=0.5u l=152u
xrn0 an0 an1 vss rppd w=0.5u l=76u
xln1 n1 an1 vss rppd w=0.5u l=152u
xrn1 an1 an2 vss rppd w=0.5u l=76u
xln2 n2 an2 vss rppd w=0.5u l=152u
xrn2 an2 an3 vss rppd w=0.5u l=76u
xln3 n3 an3 vss rppd w=0.5u l=152u
xrn3 an3 an4 vss rppd w=0.5u l=76u
xln4 n4 an4 vss rppd w=0.5u l=152u
xrn4 an4 an5 vss rppd w=0.5u l=76u
xln5 n5 an5 vss rppd w=0.5u l=152u
xrn5 an5 an6 vss rppd w=0.5u l=76u
xln6 n6 an6 vss rppd w=0.5u l=152u
xrn6 an6 g1 vss rppd w=0.5u l=76u
xln7 p7 g1 vss rppd w=0.5u l=152u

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
