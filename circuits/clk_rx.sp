.subckt clk_rx inp inn cka ckb vdd vss
* tail bias
xpbias pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.26u
xrbias pbias vss vss rppd w=0.5u l=20u b=0 $ about 45 ua of reference
xbias pbias vss cparasitic c=2f

* input pair on resistor loads, about 2.8 kohm so the outputs sit near 0.6 v
xtail tail pbias vdd vdd sg13_lv_pmos w=20u l=0.26u ng=10 $ ten fingers of the reference device
xinp dp inp tail vdd sg13_lv_pmos w=16u l=0.13u $ wide, so the tail keeps some headroom at slow_cold
xinn dn inn tail vdd sg13_lv_pmos w=16u l=0.13u
xrdp dp vss vss rppd w=1u l=10.8u b=0
xrdn dn vss vss rppd w=1u l=10.8u b=0
xwdp dp vss cparasitic c=2f
xwdn dn vss cparasitic c=2f

* current comparators, each output pulled down by one side and up by the other
* the pull-ups are 5 percent stronger so both outputs rest high, and cka and ckb low, with no clock
xfp fp dp vss vss sg13_lv_nmos w=4u l=0.13u
xfn fn dn vss vss sg13_lv_nmos w=4u l=0.13u
xmp fp fp vdd vdd sg13_lv_pmos w=8u l=0.13u
xmn fn fn vdd vdd sg13_lv_pmos w=8u l=0.13u
xupa outa fp vdd vdd sg13_lv_pmos w=8.4u l=0.13u
xdna outa dn vss vss sg13_lv_nmos w=4u l=0.13u
xupb outb fn vdd vdd sg13_lv_pmos w=8.4u l=0.13u
xdnb outb dp vss vss sg13_lv_nmos w=4u l=0.13u
xwfp fp vss cparasitic c=2f
xwfn fn vss cparasitic c=2f
xwouta outa vss cparasitic c=1f
xwoutb outb vss cparasitic c=1f

* cka drivers
xpa1 a1 outa vdd vdd sg13_lv_pmos w=2u l=0.13u
xna1 a1 outa vss vss sg13_lv_nmos w=1u l=0.13u
xpa2 a2 a1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xna2 a2 a1 vss vss sg13_lv_nmos w=3u l=0.13u
xpa3 cka a2 vdd vdd sg13_lv_pmos w=20u l=0.13u $ sixteen clk_buf inputs and the spine, about 200 ff
xna3 cka a2 vss vss sg13_lv_nmos w=10u l=0.13u

* ckb drivers
xpb1 b1 outb vdd vdd sg13_lv_pmos w=2u l=0.13u
xnb1 b1 outb vss vss sg13_lv_nmos w=1u l=0.13u
xpb2 b2 b1 vdd vdd sg13_lv_pmos w=6u l=0.13u
xnb2 b2 b1 vss vss sg13_lv_nmos w=3u l=0.13u
xpb3 ckb b2 vdd vdd sg13_lv_pmos w=20u l=0.13u
xnb3 ckb b2 vss vss sg13_lv_nmos w=10u l=0.13u

xwa1 a1 vss cparasitic c=1f
xwa2 a2 vss cparasitic c=2f
xwb1 b1 vss cparasitic c=1f
xwb2 b2 vss cparasitic c=2f
xcka cka vss cparasitic c=5f
xckb ckb vss cparasitic c=5f
.ends
