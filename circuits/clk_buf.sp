.subckt clk_buf inp inn ck mid vdd vss

* tail bias
xrbias vdd nbias vss rppd w=0.5u l=60u b=0 $ about 16 ua at slow_cold
xnbias nbias nbias vss vss sg13_lv_nmos w=1u l=0.26u
xwbias nbias vss cparasitic c=1f

* spine comparator on a mirror load, mid falls as inp rises
xtail tail nbias vss vss sg13_lv_nmos w=24u l=0.26u ng=4 $ 24 reference devices
xin1 mid inp tail vss sg13_lv_nmos w=4u l=0.13u $ small, the two comparators put 23 ff on each spine line
xin2 dio inn tail vss sg13_lv_nmos w=4u l=0.13u
xpd dio dio vdd vdd sg13_lv_pmos w=6u l=0.13u
xpm mid dio vdd vdd sg13_lv_pmos w=6u l=0.13u
xwdio dio vss cparasitic c=1f
xwmid mid vss cparasitic c=2f

* slicer clock driver, a single stage because an inverter costs 70 ps at the slow corners
xp ck mid vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 $ three slicer clock pins of 22 ff and their wire
xn ck mid vss vss sg13_lv_nmos w=5u l=0.13u
.ends
