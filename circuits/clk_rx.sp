.subckt clk_rx inp inn ckp ckn vdd vss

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

* bias reference
xmref nref refp vdd vdd sg13_lv_pmos w=18u l=1u $ about 65 ua at slow and 42 ua at slow_cold
xnref nref nref vss vss sg13_lv_nmos w=2u l=0.26u
xwref nref vss cparasitic c=2f

* pmos mirror for the followers
xnpref pref nref vss vss sg13_lv_nmos w=4u l=0.26u
xpref pref pref vdd vdd sg13_lv_pmos w=4u l=0.26u
xwpref pref vss cparasitic c=2f

* source followers lift the pads' 150 mv common mode to the nmos gates
* dc coupled, so a dead clock holds the static state of the pair and the pads' own crossings are kept
xsfp gp pref vdd vdd sg13_lv_pmos w=8u l=0.26u ng=2 $ about 0.2 ma each
xsfn gn pref vdd vdd sg13_lv_pmos w=8u l=0.26u ng=2
xfp vss inp gp vdd sg13_lv_pmos w=8u l=0.13u
xfn vss inn gn vdd sg13_lv_pmos w=8u l=0.13u
xwgp gp vss cparasitic c=2f
xwgn gn vss cparasitic c=2f

* three gain stages
xtail1 tail1 nref vss vss sg13_lv_nmos w=18u l=0.26u ng=4 $ nine reference devices
xinp bn gp tail1 vss sg13_lv_nmos w=12u l=0.13u ng=2
xinn bp gn tail1 vss sg13_lv_nmos w=12u l=0.13u ng=2
xrbp vdd bp vss rppd w=1u l=3.1u b=0 $ 800 ohm, a 0.4 v swing on the next gates
xrbn vdd bn vss rppd w=1u l=3.1u b=0
xwbp bp vss cparasitic c=3f
xwbn bn vss cparasitic c=3f
xwtail1 tail1 vss cparasitic c=2f
xtailg tailg nref vss vss sg13_lv_nmos w=18u l=0.26u ng=4
xgp cn bp tailg vss sg13_lv_nmos w=12u l=0.13u ng=2
xgn cp bn tailg vss sg13_lv_nmos w=12u l=0.13u ng=2
xrcp vdd cp vss rppd w=1u l=3.1u b=0
xrcn vdd cn vss rppd w=1u l=3.1u b=0
xwcp cp vss cparasitic c=3f
xwcn cn vss cparasitic c=3f
xwtailg tailg vss cparasitic c=2f
xtailh tailh nref vss vss sg13_lv_nmos w=18u l=0.26u ng=4
xhp an cp tailh vss sg13_lv_nmos w=12u l=0.13u ng=2
xhn ap cn tailh vss sg13_lv_nmos w=12u l=0.13u ng=2
xrap vdd ap vss rppd w=1u l=3.1u b=0
xran vdd an vss rppd w=1u l=3.1u b=0
xwap ap vss cparasitic c=3f
xwan an vss cparasitic c=3f
xwtailh tailh vss cparasitic c=2f

* spine driver
xtail2 tail2 nref vss vss sg13_lv_nmos w=150u l=0.26u ng=30 $ 75 reference devices
xdp ckn ap tail2 vss sg13_lv_nmos w=30u l=0.13u ng=6
xdn ckp an tail2 vss sg13_lv_nmos w=30u l=0.13u ng=6
xwtail2 tail2 vss cparasitic c=3f
xrlp vdd ckp vss rppd w=10u l=3.85u b=0 $ 100 ohm against the spine's 700 ff
xrln vdd ckn vss rppd w=10u l=3.85u b=0
.ends
