.subckt data_channel a_in v_in b_in a_out v_out b_out
* 50 mm of package microstrip as 20 sections of 2.5 mm, about 21 ps each at 1 GHz.
* s21 falls smoothly to 10 GHz and stays within 1.7 dB of a 200-section ladder at 6 GHz.
* per mm: external l 210 pH, c 165 fF, rdc 0.2 ohm, rs 47 uohm/sqrt(Hz), tan delta 0.015

.subckt data_section a_in v_in b_in a_out v_out b_out
* skin effect, an r-l ladder fitted to rdc + rs (1+j) sqrt(f)
la a_in ax 525p
ra1 ax a_out 25.9
la1 ax a1 497p
ra2 a1 a_out 5.3
la2 a1 a2 2.33n
ra3 a2 a_out 1.89
la3 a2 a3 20.3n
ra4 a3 a_out 0.93
lv v_in vx 525p
rv1 vx v_out 25.9
lv1 vx v1 497p
rv2 v1 v_out 5.3
lv2 v1 v2 2.33n
rv3 v2 v_out 1.89
lv3 v2 v3 20.3n
rv4 v3 v_out 0.93
lb b_in bx 525p
rb1 bx b_out 25.9
lb1 bx b1 497p
rb2 b1 b_out 5.3
lb2 b1 b2 2.33n
rb3 b2 b_out 1.89
lb3 b2 b3 20.3n
rb4 b3 b_out 0.93

* neighbour coupling
kav la lv 0.262
kvb lv lb 0.262
kab la lb 0.04

* capacitance split across the section ends
ca_in a_in 0 177f
cv_in v_in 0 167f
cb_in b_in 0 177f
cav_in a_in v_in 14.4f
cvb_in v_in b_in 14.4f
cab_in a_in b_in 4.1f
ca_out a_out 0 177f
cv_out v_out 0 167f
cb_out b_out 0 177f
cav_out a_out v_out 14.4f
cvb_out v_out b_out 14.4f
cab_out a_out b_out 4.1f

* dielectric loss, two debye poles at 1 and 10 GHz
rad1 a_out ad1 13.4k
cad1 ad1 0 11.9f
rad2 a_out ad2 1.83k
cad2 ad2 0 8.67f
rvd1 v_out vd1 13.4k
cvd1 vd1 0 11.9f
rvd2 v_out vd2 1.83k
cvd2 vd2 0 8.67f
rbd1 b_out bd1 13.4k
cbd1 bd1 0 11.9f
rbd2 b_out bd2 1.83k
cbd2 bd2 0 8.67f
.ends data_section

xs1 a_in v_in b_in a1 v1 b1 data_section
xs2 a1 v1 b1 a2 v2 b2 data_section
xs3 a2 v2 b2 a3 v3 b3 data_section
xs4 a3 v3 b3 a4 v4 b4 data_section
xs5 a4 v4 b4 a5 v5 b5 data_section
xs6 a5 v5 b5 a6 v6 b6 data_section
xs7 a6 v6 b6 a7 v7 b7 data_section
xs8 a7 v7 b7 a8 v8 b8 data_section
xs9 a8 v8 b8 a9 v9 b9 data_section
xs10 a9 v9 b9 a10 v10 b10 data_section
xs11 a10 v10 b10 a11 v11 b11 data_section
xs12 a11 v11 b11 a12 v12 b12 data_section
xs13 a12 v12 b12 a13 v13 b13 data_section
xs14 a13 v13 b13 a14 v14 b14 data_section
xs15 a14 v14 b14 a15 v15 b15 data_section
xs16 a15 v15 b15 a16 v16 b16 data_section
xs17 a16 v16 b16 a17 v17 b17 data_section
xs18 a17 v17 b17 a18 v18 b18 data_section
xs19 a18 v18 b18 a19 v19 b19 data_section
xs20 a19 v19 b19 a_out v_out b_out data_section
.ends data_channel
