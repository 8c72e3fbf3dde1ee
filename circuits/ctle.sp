.subckt ctle in vref outp outn pk0 pk1 cal vdd vss
* constant-gm bias
* The pair's gm follows 1/rb, so gm times the load and degeneration resistors, and with it
* the gain and peaking, holds over process and temperature. The current rises with temperature.
xpref bias bias vdd vdd sg13_lv_pmos w=10u l=0.3u ng=1
xpwide nbias bias rb vdd sg13_lv_pmos w=40u l=0.3u ng=4
xrb vdd rb vss rppd w=1u l=8.8u b=0 $ 2.3 kohm, about 35 ua at typical
xnref nbias nbias vss vss sg13_lv_nmos w=4u l=1u ng=2
xnmir bias nbias vss vss sg13_lv_nmos w=4u l=1u ng=2

* tail bias
* The tails copy the reference current from diodes three times as wide as the core's, so they
* run at a lower overdrive and stay saturated with the second stage's sources near 0.83 V at slow.
* Each stage has its own diode, so the common-mode feedback reaches the first stage alone.
xnmir2 tailbias nbias vss vss sg13_lv_nmos w=4u l=1u ng=2
xpref2 tailbias tailbias vdd vdd sg13_lv_pmos w=28.5u l=0.3u ng=3 $ 28.5 um against the second stage's 340 um tails
xnmir1 tail1bias nbias vss vss sg13_lv_nmos w=4u l=1u ng=2 $ as xnmir2
xpref1 tail1bias tail1bias vdd vdd sg13_lv_pmos w=28.5u l=0.3u ng=3 $ 300 um tails carry 10.5 times its current

* start-up
* With no bias current nbias sits at vss, start rises and pulls bias low. Once running,
* xnsu holds start near vss.
xpsu start vss vdd vdd sg13_lv_pmos w=0.15u l=10u
xnsu start nbias vss vss sg13_lv_nmos w=2u l=0.5u
xnkick bias start vss vss sg13_lv_nmos w=1u l=0.5u

* first-stage tails
xptn srcn tail1bias vdd vdd sg13_lv_pmos w=300u l=0.3u ng=30 $ about 0.42 ma
xptp srcp tail1bias vdd vdd sg13_lv_pmos w=300u l=0.3u ng=30

* first-stage input pair
* The wells sit on vdd, not on the sources. The body effect raises the threshold,
* which keeps the line-side device saturated with the line at 0 V and the output high.
xpinn midn gate srcn vdd sg13_lv_pmos w=68u l=0.13u ng=20 $ widest within 100 ff of input with its miller share
xpinp midp vref srcp vdd sg13_lv_pmos w=68u l=0.13u ng=20

* first-stage degeneration
xrs srcn srcp vss rppd w=3u l=8.27u b=0 $ 740 ohm with pk1 high, for 5.5 db at 1 ghz at slow
xcs srcn srcp cap_cmim w=18.6u l=18.6u $ 0.52 pf, with the pk0 step a zero near 300 mhz

* resistance step, parallel path closed by pk1 low
* The lane runs with pk0 and pk1 high, the most peaking. Each low step takes 0.7 to 0.8 dB off.
xrparn srcn parn vss rppd w=2u l=13.97u b=0 $ brings rs to about 560 ohm with pk1 low
xrparp srcp parp vss rppd w=2u l=13.97u b=0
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

* first-stage loads
* The second stage's gates, not the slicers, load the first stage, so its bandwidth leaves
* room for a lower load and drains low enough to keep the line-side device saturated.
xrln midn vss vss rppd w=3u l=5.32u b=0 $ 485 ohm
xrlp midp vss vss rppd w=3u l=5.32u b=0

* second stage
* Crossed gates keep the output's sign. It carries the 85 fF of slicer load per output.
xpt2n src2n tailbias vdd vdd sg13_lv_pmos w=340u l=0.3u ng=34 $ about 0.49 ma, more gm for the lower load
xpt2p src2p tailbias vdd vdd sg13_lv_pmos w=340u l=0.3u ng=34
xp2n outn midp src2n vdd sg13_lv_pmos w=40u l=0.13u ng=12 $ low enough vsg for the tails' margin at ss, 125 c and bcs resistors
xp2p outp midn src2p vdd sg13_lv_pmos w=40u l=0.13u ng=12
xrs2 src2n src2p vss rppd w=3u l=1.07u b=0 $ about 115 ohm
xcs2 src2n src2p cap_cmim w=13.1u l=13.1u $ 0.26 pf, lifts the response against the two output poles
xrl2n outn vss vss rppd w=3u l=6.8u b=0 $ 615 ohm, the output pole with 85 ff of slicers and the wire
xrl2p outp vss vss rppd w=3u l=6.8u b=0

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

* common-mode feedback on the first stage's tails
* The constant-gm current rises with temperature. Once the first stage's common mode passes
* the threshold of xncm, which falls at hot and fast corners, xpinj feeds current into the
* first stage's tail diode and its tails carry less. This holds the first stage's drains within
* the line-side device's saturation at ff, 125 C and 1.14 V. The second pair keeps its current,
* and the same sensed current drives sinks on the outputs that take the rise off the loads,
* which holds the output near 0.3 V there. Cold, xncm stays off.
xrcmp midp cmsense vss rppd w=0.5u l=20u b=1 $ 21 kohm in two legs among the first-stage loads
xrcmn midn cmsense vss rppd w=0.5u l=20u b=1
xncm subd cmsense vss vss sg13_lv_nmos w=8u l=0.5u ng=1
xpsubd subd subd vdd vdd sg13_lv_pmos w=2u l=0.3u
xpinj tail1bias subd vdd vdd sg13_lv_pmos w=3u l=0.3u $ 1.5 times the sensed current, 58 mv of margin at ff, 125 c and 1.14 v
xpsnk sinkbias subd vdd vdd sg13_lv_pmos w=4u l=0.3u $ twice the sensed current into the sinks' diode
xnsnk sinkbias sinkbias vss vss sg13_lv_nmos w=1u l=0.5u $ one sixth of a sink
xnsinkn outn sinkbias vss vss sg13_lv_nmos w=6u l=0.5u $ 30 ua at typical, 170 ua at ff, 125 c and 1.14 v
xnsinkp outp sinkbias vss vss sg13_lv_nmos w=6u l=0.5u

.ends
