.subckt ctle in vref outp outn pk0 pk1 cal vdd vss
* bias reference
xrref bias vss vss rppd w=1u l=50u b=0 $ about 45 ua at typical
xpbias bias bias vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2

* tails
xptn srcn bias vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 $ five times the reference
xptp srcp bias vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10

* input pair
* The wells sit on vdd, not on the sources. The body effect raises the threshold,
* which keeps the line-side device saturated with the line at 0 V and the output high.
xpinn outn gate srcn vdd sg13_lv_pmos w=56u l=0.13u ng=8 $ near weak inversion, widest within 100 ff of input
xpinp outp vref srcp vdd sg13_lv_pmos w=56u l=0.13u ng=8

* degeneration
xrs srcn srcp vss rppd w=2u l=10.5u b=0 $ 1.4 kohm, peaking with pk1 high
xcs srcn srcp cap_cmim w=24u l=24u

* resistance step, parallel path opened by pk1
xrparn srcn parn vss rppd w=2u l=14.7u b=0 $ brings rs to about 1.1 kohm with pk1 low
xrparp srcp parp vss rppd w=2u l=14.7u b=0
xtgn parn pk1b parp vss sg13_lv_nmos w=4u l=0.13u $ transmission gate, the sources sit at 0.5 to 0.95 v
xtgp parn pk1 parp vdd sg13_lv_pmos w=8u l=0.13u
xinvp1 pk1b pk1 vdd vdd sg13_lv_pmos w=1u l=0.13u
xinvn1 pk1b pk1 vss vss sg13_lv_nmos w=0.5u l=0.13u

* capacitance step on pk0
* The rppd hold the inner plates at vss. Left floating, gate leakage pulls them up and opens the switch.
xc0n srcn step0n cap_cmim w=28u l=28u $ 0.6 pf across the sources when closed
xc0p srcp step0p cap_cmim w=28u l=28u
xh0n step0n vss vss rppd w=0.5u l=20u b=0
xh0p step0p vss vss rppd w=0.5u l=20u b=0
xs0 step0n pk0 step0p vss sg13_lv_nmos w=8u l=0.13u

* loads
xrln outn vss vss rppd w=2u l=9.4u b=0 $ 1.25 kohm, output common mode near 0.29 v
xrlp outp vss vss rppd w=2u l=9.4u b=0

* calibration switches
* The shunt reaches vref through 500 kohm, so the gate charge arrives slower than the
* vref filter settles and vref moves by less than 1 mV. A long switch of the same
* resistance would inject its channel charge straight into vref.
* calb rises slowly through the weak pull-up, so the series switch closes over about 300 ns
* and the gate step reaches vref filtered. It falls fast, so the switch opens at once.
xinvpc calb cal vdd vdd sg13_lv_pmos w=0.15u l=8u
xinvnc calb cal vss vss sg13_lv_nmos w=0.5u l=0.13u
xcslow calb vss cap_cmim w=10u l=10u
xseries in calb gate vss sg13_lv_nmos w=4u l=0.13u $ about 300 ohm, pole far above 1 ghz
xshunt gate cal shunt vss sg13_lv_nmos w=0.15u l=0.13u
xrshunt shunt vref vss rppd w=0.5u l=960u b=0

* wire loads
xwon outn vss cparasitic c=5f
xwop outp vss cparasitic c=5f
xwsn srcn vss cparasitic c=5f
xwsp srcp vss cparasitic c=5f
xwg gate vss cparasitic c=2f
.ends
