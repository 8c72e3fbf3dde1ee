.subckt ctle in vref outp outn pk0 pk1 cal vdd vss
* constant-gm bias
* The pair's gm follows 1/rb, so gm times the load and degeneration resistors, and with it
* the gain and peaking, holds over process and temperature. The current rises with temperature.
xpref bias bias vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1 $ one tenth of a tail
xpwide nbias bias rb vdd sg13_lv_pmos w=40u l=0.3u ng=4
xrb vdd rb vss rppd w=1u l=8.8u b=0 $ 2.3 kohm, about 35 ua at typical
xnref nbias nbias vss vss sg13_lv_nmos w=4u l=1u ng=2
xnmir bias nbias vss vss sg13_lv_nmos w=4u l=1u ng=2

* start-up
* With no bias current nbias sits at vss, start rises and pulls bias low. Once running,
* xnsu holds start near vss.
xpsu start vss vdd vdd sg13_lv_pmos w=0.15u l=10u
xnsu start nbias vss vss sg13_lv_nmos w=2u l=0.5u
xnkick bias start vss vss sg13_lv_nmos w=1u l=0.5u

* tails
xptn srcn bias vdd vdd sg13_lv_pmos w=100u l=0.3u ng=10 $ about 0.4 ma
xptp srcp bias vdd vdd sg13_lv_pmos w=100u l=0.3u ng=10

* input pair
* The wells sit on vdd, not on the sources. The body effect raises the threshold,
* which keeps the line-side device saturated with the line at 0 V and the output high.
xpinn outn gate srcn vdd sg13_lv_pmos w=68u l=0.13u ng=20 $ widest within 100 ff of input with its miller share
xpinp outp vref srcp vdd sg13_lv_pmos w=68u l=0.13u ng=20

* degeneration
xrs srcn srcp vss rppd w=3u l=7.8u b=0 $ 700 ohm with pk1 high
xcs srcn srcp cap_cmim w=21.9u l=21.9u $ 0.72 pf, with the pk0 step a zero near 250 mhz

* resistance step, parallel path closed by pk1 low
* The lane runs with pk0 and pk1 high, the most peaking. Each low step takes 0.5 to 0.7 dB off.
xrparn srcn parn vss rppd w=2u l=14.7u b=0 $ brings rs to about 590 ohm with pk1 low
xrparp srcp parp vss rppd w=2u l=14.7u b=0
xtgn parn pk1b parp vss sg13_lv_nmos w=4u l=0.13u $ transmission gate, the sources sit at 0.5 to 0.95 v
xtgp parn pk1 parp vdd sg13_lv_pmos w=8u l=0.13u
xinvp1 pk1b pk1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn1 pk1b pk1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* capacitance step on pk0
* The rppd hold the inner plates at vss. Left floating, gate leakage pulls them up and opens the switch.
xc0n srcn step0n cap_cmim w=16.4u l=16.4u $ 0.2 pf across the sources when closed
xc0p srcp step0p cap_cmim w=16.4u l=16.4u
xh0n step0n vss vss rppd w=0.5u l=20u b=0
xh0p step0p vss vss rppd w=0.5u l=20u b=0
xs0 step0n pk0 step0p vss sg13_lv_nmos w=20u l=0.13u ng=4 $ 30 ohm, far below the 0.8 kohm of the step at 1 ghz

* loads
xrln outn vss vss rppd w=3u l=8u b=0 $ 720 ohm, output common mode near 0.3 v
xrlp outp vss vss rppd w=3u l=8u b=0

* calibration switches
* The shunt reaches vref through 500 kohm, so the gate charge arrives slower than the
* vref filter settles and vref moves by less than 1 mV. A long switch of the same
* resistance would inject its channel charge straight into vref.
* calb rises slowly through the weak pull-up, so the series switch closes over about 300 ns
* and the gate step reaches vref filtered. It falls fast, so the switch opens at once.
xinvpc calb cal vdd vdd sg13_lv_pmos w=0.15u l=8u
xinvnc calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u
xcslow calb vss cap_cmim w=10u l=10u
xseries in calb gate vss sg13_lv_nmos w=4u l=0.13u $ about 150 ohm, pole far above 1 ghz
xshunt gate cal shunt vss sg13_lv_nmos w=0.15u l=0.13u
xrshunt shunt vref vss rppd w=0.5u l=106u b=8 $ nine legs

* wire loads
xwon outn vss cparasitic c=5f
xwop outp vss cparasitic c=5f
xwsn srcn vss cparasitic c=5f
xwsp srcp vss cparasitic c=5f
xwg gate vss cparasitic c=2f
xwb bias vss cparasitic c=5f
.ends
