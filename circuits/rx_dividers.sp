.include circuits/rst_sync.sp
.include circuits/div2.sp

.subckt rx_dividers ck rstb ck2 ck4 vdd vss

* reset released on a rising ck edge, so the first ck2 edge follows the next one
xsync ck rstb rstbs vdd vss rst_sync
xdiv2 ck rstbs ck2 ck2b vdd vss div2
xdiv4 ck2 rstbs ck4 ck4b vdd vss div2

xwrst rstbs vss cparasitic c=3f
.ends
