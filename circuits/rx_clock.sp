.include circuits/pad.sp
.include circuits/rx_term.sp
.include circuits/vref_gen.sp
.include circuits/clk_rx.sp
.include circuits/clk_buf.sp

.subckt rx_clock padp padn cka ckb vref vdd vddlane vss
* pads and termination
xpadp padp corep vdd vss pad
xpadn padn coren vdd vss pad
xtermp corep vss rx_term
xtermn coren vss rx_term

* this lane's vref and the other fifteen lanes' filters on the same pair
xvref corep coren vref vss vref_gen
xvref1 corep coren vref1 vss vref_gen
xvref2 corep coren vref2 vss vref_gen
xvref3 corep coren vref3 vss vref_gen
xvref4 corep coren vref4 vss vref_gen
xvref5 corep coren vref5 vss vref_gen
xvref6 corep coren vref6 vss vref_gen
xvref7 corep coren vref7 vss vref_gen
xvref8 corep coren vref8 vss vref_gen
xvref9 corep coren vref9 vss vref_gen
xvref10 corep coren vref10 vss vref_gen
xvref11 corep coren vref11 vss vref_gen
xvref12 corep coren vref12 vss vref_gen
xvref13 corep coren vref13 vss vref_gen
xvref14 corep coren vref14 vss vref_gen
xvref15 corep coren vref15 vss vref_gen

xrx corep coren spa0 spb0 vdd vss clk_rx

* spines, 300 um of metal each, in three sections
xra1 spa0 spa1 Rparasitic r=15
xra2 spa1 spa2 Rparasitic r=15
xra3 spa2 spa3 Rparasitic r=15
xca0 spa0 vss cparasitic c=10f
xca1 spa1 vss cparasitic c=20f
xca2 spa2 vss cparasitic c=20f
xca3 spa3 vss cparasitic c=10f
xrb1 spb0 spb1 Rparasitic r=15
xrb2 spb1 spb2 Rparasitic r=15
xrb3 spb2 spb3 Rparasitic r=15
xcb0 spb0 vss cparasitic c=10f
xcb1 spb1 vss cparasitic c=20f
xcb2 spb2 vss cparasitic c=20f
xcb3 spb3 vss cparasitic c=10f

* the other fifteen lanes' clk_buf inputs, 9 ff each, spread along the spines
xla1 spa1 vss cparasitic c=45f
xla2 spa2 vss cparasitic c=45f
xla3 spa3 vss cparasitic c=45f
xlb1 spb1 vss cparasitic c=45f
xlb2 spb2 vss cparasitic c=45f
xlb3 spb3 vss cparasitic c=45f

* this lane, at the far end, on the lane's own supply
xbufa spa3 cka vddlane vss clk_buf
xbufb spb3 ckb vddlane vss clk_buf
.ends
