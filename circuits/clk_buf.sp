.subckt clk_buf in out vdd vss
* input stage
xp1 mid in vdd vdd sg13_lv_pmos w=3u l=0.13u $ fanout of 4 into the output stage, 9 ff on the spine
xn1 mid in vss vss sg13_lv_nmos w=1.5u l=0.13u
xmid mid vss cparasitic c=1f

* output stage
xp2 out mid vdd vdd sg13_lv_pmos w=12u l=0.13u $ about 100 ff of slicer, divider and demux clock pins plus wire
xn2 out mid vss vss sg13_lv_nmos w=6u l=0.13u
xout out vss cparasitic c=5f
.ends
