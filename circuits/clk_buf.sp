.subckt clk_buf inp inn ck mid vdd vss

* supply-independent bias, a beta multiplier with its start-up
xbn refn refn vss vss sg13_lv_nmos w=2u l=1u
xbk refp refn refs vss sg13_lv_nmos w=8u l=1u $ four times the diode, gm set by the resistor alone
xbr refs vss vss rppd w=0.5u l=19u b=0
xbp refp refp vdd vdd sg13_lv_pmos w=4u l=1u
xbm refn refp vdd vdd sg13_lv_pmos w=4u l=1u
xsn start refn vss vss sg13_lv_nmos w=1u l=0.5u
xsp start vss vdd vdd sg13_lv_pmos w=0.15u l=10u $ weak, so the start-up device turns off
xss refp start refn vss sg13_lv_nmos w=0.5u l=0.5u $ pulls the core out of its dead state
xwrefn refn vss cparasitic c=1f
xwrefp refp vss cparasitic c=1f

* tail bias
xmbias nbias refp vdd vdd sg13_lv_pmos w=7u l=1u $ about 16 ua at slow_cold and 25 ua at slow
xnbias nbias nbias vss vss sg13_lv_nmos w=1u l=0.26u
xwbias nbias vss cparasitic c=1f

* spine comparator on a mirror load, mid falls as inp rises
xtail tail nbias vss vss sg13_lv_nmos w=24u l=0.26u ng=4 $ 24 reference devices
xin1 mid inp tail vss sg13_lv_nmos w=8u l=0.13u ng=2 $ 8 um lift the triode tail, 38 ff on each spine line
xin2 dio inn tail vss sg13_lv_nmos w=8u l=0.13u ng=2
xpd dio dio vdd vdd sg13_lv_pmos w=6u l=0.13u
xpm mid dio vdd vdd sg13_lv_pmos w=6u l=0.13u
xwdio dio vss cparasitic c=1f
xwmid mid vss cparasitic c=2f

* slicer clock driver, a single stage because an inverter costs 70 ps at the slow corners.
* mid falls from a level that follows vdd to a floor set by the tail. The pmos is wide so
* that ck rises while mid still slews, because on mid's floor its drive follows the supply
xp ck mid vdd vdd sg13_lv_pmos w=10u l=0.13u ng=2 $ three slicer clock pins of 22 ff and their wire, trip point up on mid's slew; wider moves the sampling instant off the launch taps at slow
xn ck mid vss vss sg13_lv_nmos w=6u l=0.13u ng=2 $ narrower lengthens the high time, wider lowers the trip point onto mid's floor
.ends
