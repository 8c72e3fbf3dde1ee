.subckt therm_dec t0 t1 t2 msb lsb vdd vss
* input inverters
xpi0 t0b t0 vdd vdd sg13_lv_pmos w=1u l=0.13u
xni0 t0b t0 vss vss sg13_lv_nmos w=0.5u l=0.13u
xpi1 t1b t1 vdd vdd sg13_lv_pmos w=2u l=0.13u $ also drives the msb output stage
xni1 t1b t1 vss vss sg13_lv_nmos w=1u l=0.13u
xpi2 t2b t2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xni2 t2b t2 vss vss sg13_lv_nmos w=0.5u l=0.13u

* msb
xpm msb t1b vdd vdd sg13_lv_pmos w=2u l=0.13u
xnm msb t1b vss vss sg13_lv_nmos w=1u l=0.13u

* t0 xor t1 as aoi22 of (t0, t1) and (t0b, t1b)
xpx1 px t0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpx2 px t1 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpx3 x t0b px vdd sg13_lv_pmos w=2u l=0.13u
xpx4 x t1b px vdd sg13_lv_pmos w=2u l=0.13u
xnx1 x t0 nx1 vss sg13_lv_nmos w=1u l=0.13u
xnx2 nx1 t1 vss vss sg13_lv_nmos w=1u l=0.13u
xnx3 x t0b nx2 vss sg13_lv_nmos w=1u l=0.13u
xnx4 nx2 t1b vss vss sg13_lv_nmos w=1u l=0.13u

* t0 xnor t1, the same gate on crossed inputs
xpy1 py t0 vdd vdd sg13_lv_pmos w=2u l=0.13u
xpy2 py t1b vdd vdd sg13_lv_pmos w=2u l=0.13u
xpy3 xb t0b py vdd sg13_lv_pmos w=2u l=0.13u
xpy4 xb t1 py vdd sg13_lv_pmos w=2u l=0.13u
xny1 xb t0 ny1 vss sg13_lv_nmos w=1u l=0.13u
xny2 ny1 t1b vss vss sg13_lv_nmos w=1u l=0.13u
xny3 xb t0b ny2 vss sg13_lv_nmos w=1u l=0.13u
xny4 ny2 t1 vss vss sg13_lv_nmos w=1u l=0.13u

* lsb as an aoi22 of (x, t2) and (xb, t2b), three gate levels from any input
xpl1 pl x vdd vdd sg13_lv_pmos w=4u l=0.13u
xpl2 pl t2 vdd vdd sg13_lv_pmos w=4u l=0.13u
xpl3 lsb xb pl vdd sg13_lv_pmos w=4u l=0.13u
xpl4 lsb t2b pl vdd sg13_lv_pmos w=4u l=0.13u
xnl1 lsb x nl1 vss sg13_lv_nmos w=2u l=0.13u
xnl2 nl1 t2 vss vss sg13_lv_nmos w=2u l=0.13u
xnl3 lsb xb nl2 vss sg13_lv_nmos w=2u l=0.13u
xnl4 nl2 t2b vss vss sg13_lv_nmos w=2u l=0.13u

xwx x vss cparasitic c=1f
xwxb xb vss cparasitic c=1f
xwmsb msb vss cparasitic c=3f
xwlsb lsb vss cparasitic c=3f
.ends
