.include circuits/txclk_buf.sp
.include circuits/rst_sync.sp
.include circuits/div2.sp

.subckt tx_clocks ck0 rstb ck1 ck2 ck4 wordclk vddtx vss

* ck0 input buffer
xckin0 ck0 ckin vddtx vss txclk_buf
xckin1 ck0 ckin vddtx vss txclk_buf
xckin2 ck0 ckin vddtx vss txclk_buf

* first half of the delay D, driving the ck1 line to the sixteen lanes
xdelay0 ckin ck1 vddtx vss txclk_buf
xdelay1 ckin ck1 vddtx vss txclk_buf
xdelay2 ckin ck1 vddtx vss txclk_buf
xdelay3 ckin ck1 vddtx vss txclk_buf
xdelay4 ckin ck1 vddtx vss txclk_buf
xdelay5 ckin ck1 vddtx vss txclk_buf

* dividers straight on ck0, since ck2 and ck4 pass a line driver and a lane buffer
* beyond the divider, where dividers in each lane drove the muxes themselves
* reset released on a rising ck0 edge, so ck2 and ck4 first rise on the next one
xsync ck0 rstb rstbs vddtx vss rst_sync
xdiv2 ck0 rstbs ck2d ck2b vddtx vss div2
xdiv4 ck2d rstbs ck4d ck4b vddtx vss div2
xword ck4d wordclk vddtx vss txclk_buf

* ck2 and ck4 line drivers
xline20 ck2d ck2 vddtx vss txclk_buf
xline21 ck2d ck2 vddtx vss txclk_buf
xline22 ck2d ck2 vddtx vss txclk_buf
xline23 ck2d ck2 vddtx vss txclk_buf
xline40 ck4d ck4 vddtx vss txclk_buf
xline41 ck4d ck4 vddtx vss txclk_buf
xline42 ck4d ck4 vddtx vss txclk_buf
xline43 ck4d ck4 vddtx vss txclk_buf

xwckin ckin vss cparasitic c=8f
xwrst rstbs vss cparasitic c=3f
xwck2d ck2d vss cparasitic c=5f
xwck4d ck4d vss cparasitic c=5f
* lines along the sixteen lanes
xwck1 ck1 vss cparasitic c=60f
xwck2 ck2 vss cparasitic c=60f
xwck4 ck4 vss cparasitic c=60f
.ends
