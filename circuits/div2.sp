.subckt div2 ck rstb q qb vdd vss

* ck drives one side of every gate directly to keep clock to q short
xpk ckn ck vdd vdd sg13_lv_pmos w=3u l=0.13u
xnk ckn ck vss vss sg13_lv_nmos w=1.5u l=0.13u

* master, open while ck is low, takes the slave's inverted state
xpm1 m1 ck slave vdd sg13_lv_pmos w=1u l=0.13u
xnm1 m1 ckn slave vss sg13_lv_nmos w=0.5u l=0.13u
xpm2a m2 m1 vdd vdd sg13_lv_pmos w=3u l=0.13u $ drives the slave through its gate
xpm2b m2 rstb vdd vdd sg13_lv_pmos w=1u l=0.13u
xnm2a m2 m1 mx vss sg13_lv_nmos w=2.5u l=0.13u
xnm2b mx rstb vss vss sg13_lv_nmos w=2.5u l=0.13u
xpm3 m3 m2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnm3 m3 m2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xpm4 m1 ckn m3 vdd sg13_lv_pmos w=0.5u l=0.13u
xnm4 m1 ck m3 vss sg13_lv_nmos w=0.3u l=0.13u

* slave, open while ck is high
xps1 slave ckn m2 vdd sg13_lv_pmos w=3u l=0.13u
xns1 slave ck m2 vss sg13_lv_nmos w=1.5u l=0.13u
xps2 s2 slave vdd vdd sg13_lv_pmos w=1u l=0.13u
xns2 s2 slave vss vss sg13_lv_nmos w=0.5u l=0.13u
xps3a s3 s2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xps3b s3 rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xns3a s3 s2 sx vss sg13_lv_nmos w=0.5u l=0.13u
xns3b sx rstb vss vss sg13_lv_nmos w=0.5u l=0.13u
xps4 slave ck s3 vdd sg13_lv_pmos w=0.5u l=0.13u
xns4 slave ckn s3 vss sg13_lv_nmos w=0.3u l=0.13u

* outputs, q one gate after the slave node and qb one gate later
xpq q slave vdd vdd sg13_lv_pmos w=6u l=0.13u $ drives four mux clocks and the next divider
xnq q slave vss vss sg13_lv_nmos w=3u l=0.13u
xpqb qb s2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnqb qb s2 vss vss sg13_lv_nmos w=0.5u l=0.13u
xwq q vss cparasitic c=3f
xwqb qb vss cparasitic c=2f
.ends
