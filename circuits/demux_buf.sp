.subckt demux_buf in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=4u l=0.13u $ two demux4 clocks, and on phase a the dividers, about 55 ff
xn out in vss vss sg13_lv_nmos w=2.5u l=0.13u
.ends
