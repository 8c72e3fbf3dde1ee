.subckt clock_channel p_in n_in p_out n_out
* the data line as a coupled pair, 20 sections of 2.5 mm at about 21 ps each

.subckt clock_section p_in n_in p_out n_out
* skin effect
lp p_in px 525p
rp1 px p_out 25.9
lp1 px p1 497p
rp2 p1 p_out 5.3
lp2 p1 p2 2.33n
rp3 p2 p_out 1.89
lp3 p2 p3 20.3n
rp4 p3 p_out 0.93
ln n_in nx 525p
rn1 nx n_out 25.9
ln1 nx n1 497p
rn2 n1 n_out 5.3
ln2 n1 n2 2.33n
rn3 n2 n_out 1.89
ln3 n2 n3 20.3n
rn4 n3 n_out 0.93

* pair coupling
kpn lp ln 0.262

* capacitance split across the section ends
cp_in p_in 0 181f
cn_in n_in 0 181f
cpn_in p_in n_in 14.4f
cp_out p_out 0 181f
cn_out n_out 0 181f
cpn_out p_out n_out 14.4f

* dielectric loss
rpd1 p_out pd1 13.4k
cpd1 pd1 0 11.9f
rpd2 p_out pd2 1.83k
cpd2 pd2 0 8.67f
rnd1 n_out nd1 13.4k
cnd1 nd1 0 11.9f
rnd2 n_out nd2 1.83k
cnd2 nd2 0 8.67f
.ends clock_section

xs1 p_in n_in p1 n1 clock_section
xs2 p1 n1 p2 n2 clock_section
xs3 p2 n2 p3 n3 clock_section
xs4 p3 n3 p4 n4 clock_section
xs5 p4 n4 p5 n5 clock_section
xs6 p5 n5 p6 n6 clock_section
xs7 p6 n6 p7 n7 clock_section
xs8 p7 n7 p8 n8 clock_section
xs9 p8 n8 p9 n9 clock_section
xs10 p9 n9 p10 n10 clock_section
xs11 p10 n10 p11 n11 clock_section
xs12 p11 n11 p12 n12 clock_section
xs13 p12 n12 p13 n13 clock_section
xs14 p13 n13 p14 n14 clock_section
xs15 p14 n14 p15 n15 clock_section
xs16 p15 n15 p16 n16 clock_section
xs17 p16 n16 p17 n17 clock_section
xs18 p17 n17 p18 n18 clock_section
xs19 p18 n18 p19 n19 clock_section
xs20 p19 n19 p_out n_out clock_section
.ends clock_channel
