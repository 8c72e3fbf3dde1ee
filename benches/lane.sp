ELAM lane, one data lane and the forwarded clock through the package with both neighbours switching
.include circuits/tx_clocks.sp
.include circuits/tx_data.sp
.include circuits/tx_clock.sp
.include circuits/tx_driver.sp
.include circuits/rx_front.sp
.include circuits/rx_clock.sp
.include circuits/rx_lane.sp
.include circuits/rx_dividers.sp
.include channel/data_channel.sp
.include channel/clock_channel.sp
.include lane_stimulus.spice

* supplies, split so that the lane's own energy can be counted
vtxd vddtx_data 0 {vddtx}
vtxc vddtx_clk 0 {vddtx}
vtxn vddtx_nb 0 {vddtx}
vrxd vdd_rx 0 sin({vdd} {rxnoise/2} 125meg)
vrxc vdd_rxclk 0 sin({vdd} {rxnoise/2} 125meg)
vrxn vdd_rxnb 0 sin({vdd} {rxnoise/2} 125meg)

* bench clocks through 50 ohm, ck90 a quarter period after ck0
vck0 ck0_src 0 pulse(0 {vddtx} 0.5n 40p 40p 460p 1n)
rck0 ck0_src ck0 50
vck90 ck90_src 0 pulse(0 {vddtx} 0.75n 40p 40p 460p 1n)
rck90 ck90_src ck90 50

* resets, the receiver's released once the forwarded clock runs
vrsttx rsttx_src 0 pwl(0 0 2.2n 0 2.23n {vddtx})
rrsttx rsttx_src rstb_tx 200
vrstrx rstrx_src 0 pwl(0 0 {rx_reset_release} 0 {rx_reset_release+30p} {vdd})
rrstrx rstrx_src rstb_rx 200

* transmitter die
xtxclocks ck0 rstb_tx ck1_tx ck2_tx ck4_tx wordclk_tx vddtx_data 0 tx_clocks
xtx ck1_tx ck2_tx ck4_tx m0 m1 m2 m3 m4 m5 m6 m7 l0 l1 l2 l3 l4 l5 l6 l7 txpad vddtx_data 0 tx_data
* the other fifteen lanes' clock buffer inputs on the shared lines
xtxothers1 ck1_tx 0 cparasitic c=90f
xtxothers2 ck2_tx 0 cparasitic c=90f
xtxothers4 ck4_tx 0 cparasitic c=90f
xneighboura na_msb na_lsb napad vddtx_nb 0 tx_driver
xneighbourb nb_msb nb_lsb nbpad vddtx_nb 0 tx_driver

* package
xchannel napad txpad nbpad narx rxpad nbrx data_channel
xclockchannel txclkp txclkn rxclkp rxclkn clock_channel

* receiver die, peaking at its lane setting and the calibration switch closed
xfront rxpad vref ctlep ctlen vdd_rx vdd_rx 0 rxcore vdd_rx 0 rx_front
xpadna narx narxcore vdd_rxnb 0 pad
xtermna narxcore 0 rx_term
xpadnb nbrx nbrxcore vdd_rxnb 0 pad
xtermnb nbrxcore 0 rx_term
xclock rxclkp rxclkn cka ckb dcka dckb vref vdd_rxclk vdd_rx 0 rx_clock

* word clock dividers, shared by the sixteen lanes
xrxdividers dcka rstb_rx ck2 ck4 vdd_rxclk 0 rx_dividers
* lines to the sixteen lanes' demux4
xwck2 ck2 0 cparasitic c=130f
xwck4 ck4 0 cparasitic c=140f

.save v(ctlep) v(ctlen) v(cka) v(ckb) v(ck4) v(vdd_rx) v(vdd_rxclk)
.save v(am0) v(am1) v(am2) v(am3) v(al0) v(al1) v(al2) v(al3)
.save v(bm0) v(bm1) v(bm2) v(bm3) v(bl0) v(bl1) v(bl2) v(bl3)
.save i(vtxd) i(vtxc) i(vrxd) i(vrxc)
.save v(txpad) v(rxpad) v(vref)

.control
set num_threads=1
set wr_singlescale
tran 10p $&stop_time 0 $&max_step
wrdata lane_wave.txt v(ctlep) v(ctlen) v(cka) v(ckb) v(ck4) v(vdd_rx) v(vdd_rxclk)
+ v(am0) v(am1) v(am2) v(am3) v(al0) v(al1) v(al2) v(al3)
+ v(bm0) v(bm1) v(bm2) v(bm3) v(bl0) v(bl1) v(bl2) v(bl3)
+ i(vtxd) i(vtxc) i(vrxd) i(vrxc) v(txpad) v(rxpad) v(vref)
* the slicers' own decisions, when the receiver back end is in the run
if slicers > 0
  wrdata lane_slicers.txt v(xlane.ta0) v(xlane.ta1) v(xlane.ta2) v(xlane.tb0) v(xlane.tb1) v(xlane.tb2)
end
let points = length(time)
echo "lane_points = $&points"
.endc
.end
