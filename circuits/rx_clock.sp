.include circuits/pad.sp
.include circuits/rx_term.sp
.include circuits/vref_gen.sp
.include circuits/clk_rx.sp
.include circuits/clk_buf.sp
.include circuits/demux_buf.sp

.subckt rx_clock padp padn cka ckb dcka dckb vref vdd vddlane vss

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

xrx corep coren spp spn vdd vss clk_rx

* spine towards this lane, 300 um of 1 um metal 3 each line, about 30 ohm and 60 ff
* each lane's two comparators load a line with 38 ff, most of it the miller charge of the
* input device whose drain swings, so the other seven lanes add 266 ff spread along it
xrp1 spp spp1 Rparasitic r=10
xrp2 spp1 spp2 Rparasitic r=10
xrp3 spp2 spp3 Rparasitic r=10
xcp1 spp1 vss cparasitic c=109f
xcp2 spp2 vss cparasitic c=109f
xcp3 spp3 vss cparasitic c=109f
xrn1 spn spn1 Rparasitic r=10
xrn2 spn1 spn2 Rparasitic r=10
xrn3 spn2 spn3 Rparasitic r=10
xcn1 spn1 vss cparasitic c=109f
xcn2 spn2 vss cparasitic c=109f
xcn3 spn3 vss cparasitic c=109f

* spine the other way, the same metal with eight lanes
xrpo spp sppo Rparasitic r=15
xrno spn spno Rparasitic r=15
xcpo0 spp vss cparasitic c=30f
xcno0 spn vss cparasitic c=30f
xcpo sppo vss cparasitic c=334f
xcno spno vss cparasitic c=334f

* this lane at the far end, on the lane's own supply
xbufa spp3 spn3 cka mida vddlane vss clk_buf
xbufb spn3 spp3 ckb midb vddlane vss clk_buf
xdemuxa mida dcka vddlane vss demux_buf
xdemuxb midb dckb vddlane vss demux_buf
.ends
