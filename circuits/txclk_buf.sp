.subckt txclk_buf in out vdd vss
xp1 mid in vdd vdd sg13_lv_pmos w=3u l=0.13u $ about 6 ff on the 50 ohm bench source
xn1 mid in vss vss sg13_lv_nmos w=1.5u l=0.13u
xwm mid vss cparasitic c=2f
xp2 out mid vdd vdd sg13_lv_pmos w=12u l=0.13u ng=2 $ drives a divider, a delay chain and two mux clocks
xn2 out mid vss vss sg13_lv_nmos w=6u l=0.13u
xwo out vss cparasitic c=5f
.ends
