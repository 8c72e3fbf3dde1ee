.subckt ser_mux2 d0 d1 ck y vdd vss

* ck drives one side of every clocked gate directly to keep ck to y short
xpk ckn ck vdd vdd sg13_lv_pmos w=3u l=0.13u
xnk ckn ck vss vss sg13_lv_nmos w=1.5u l=0.13u

* d1 latch, open while ck is low and holding while d1 is on the output
xpl1 l1 d1 lp vdd sg13_lv_pmos w=1u l=0.13u
xpl2 lp ck vdd vdd sg13_lv_pmos w=1u l=0.13u
xnl1 l1 d1 ln vss sg13_lv_nmos w=0.5u l=0.13u
xnl2 ln ckn vss vss sg13_lv_nmos w=0.5u l=0.13u
xpl3 l2 l1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xnl3 l2 l1 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpl4 l1 l2 fp vdd sg13_lv_pmos w=0.5u l=0.13u
xpl5 fp ckn vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xnl4 l1 l2 fn vss sg13_lv_nmos w=0.3u l=0.13u
xnl5 fn ck vss vss sg13_lv_nmos w=0.3u l=0.13u

* selector, d0 while ck is low and the held d1 while ck is high
xps0a x d0 p0 vdd sg13_lv_pmos w=3u l=0.13u
xps0b p0 ck vdd vdd sg13_lv_pmos w=3u l=0.13u
xns0a x d0 n0 vss sg13_lv_nmos w=1.5u l=0.13u
xns0b n0 ckn vss vss sg13_lv_nmos w=1.5u l=0.13u
xps1a x l2 p1 vdd sg13_lv_pmos w=3u l=0.13u
xps1b p1 ckn vdd vdd sg13_lv_pmos w=3u l=0.13u
xns1a x l2 n1 vss sg13_lv_nmos w=1.5u l=0.13u
xns1b n1 ck vss vss sg13_lv_nmos w=1.5u l=0.13u
xpy y x vdd vdd sg13_lv_pmos w=5u l=0.13u $ two predriver inputs and the wire to the driver
xny y x vss vss sg13_lv_nmos w=2u l=0.13u
xwy y vss cparasitic c=4f
.ends
