.subckt sst_unit din out vddtx vss

* predriver, three stages tapered by about four
xpa a din vddtx vddtx sg13_lv_pmos w=1.2u l=0.13u
xna a din vss vss sg13_lv_nmos w=0.5u l=0.13u
xpb b a vddtx vddtx sg13_lv_pmos w=5u l=0.13u
xnb b a vss vss sg13_lv_nmos w=1.6u l=0.13u
xpc gate b vddtx vddtx sg13_lv_pmos w=12u l=0.13u ng=2
xnc gate b vss vss sg13_lv_nmos w=9u l=0.13u ng=2
xwg gate vss cparasitic c=4f

* output stage, about 40 ohm each way so the rppd sets most of the 300 ohm
xpo drain gate vddtx vddtx sg13_lv_pmos w=60u l=0.13u ng=6
xno drain gate vss vss sg13_lv_nmos w=18u l=0.13u ng=2
xro drain out vss rppd w=5u l=4.85u b=0
xwo out vss cparasitic c=3f
.ends
