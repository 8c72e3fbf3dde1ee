.subckt demux_buf in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ small, on the other phase's comparator output
xn1 mid in vss vss sg13_lv_nmos w=0.4u l=0.13u
xwm mid vss cparasitic c=1f
xp2 out mid vdd vdd sg13_lv_pmos w=4u l=0.13u $ two demux4 clocks, and on phase a the dividers
xn2 out mid vss vss sg13_lv_nmos w=2.5u l=0.13u
.ends
