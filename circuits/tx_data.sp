.include circuits/txclk_buf.sp
.include circuits/clk_buf.sp
.include circuits/div2.sp
.include circuits/tx_serializer.sp
.include circuits/tx_driver.sp

.subckt tx_data ck0 rstb m0 m1 m2 m3 m4 m5 m6 m7 l0 l1 l2 l3 l4 l5 l6 l7 wordclk pad vddtx vss

xckin ck0 ckin vddtx vss txclk_buf

* delay D, two clk_buf, about the receiver clock insertion delay less its data delay
* only the last mux stage takes the delayed clock, which moves its sampling later
* against the divided clocks. keep D under about 200 ps at the fast corner, or the
* d1 latch of that stage loses its hold margin.
xdelay1 ckin ckd1 vddtx vss clk_buf
xdelay2 ckd1 ck1 vddtx vss clk_buf

* dividers, q rises together on the first ck0 edge after rstb
xdiv2 ckin rstb ck2 ck2b vddtx vss div2
xdiv4 ck2 rstb ck4 ck4b vddtx vss div2
xckword ck4 wordclk vddtx vss txclk_buf

xsermsb m0 m1 m2 m3 m4 m5 m6 m7 ck1 ck2 ck4 msb vddtx vss tx_serializer
xserlsb l0 l1 l2 l3 l4 l5 l6 l7 ck1 ck2 ck4 lsb vddtx vss tx_serializer
xdriver msb lsb pad vddtx vss tx_driver

xwckin ckin vss cparasitic c=8f
xwck1 ck1 vss cparasitic c=10f
xwck2 ck2 vss cparasitic c=10f
xwck4 ck4 vss cparasitic c=12f
xwmsb msb vss cparasitic c=5f
xwlsb lsb vss cparasitic c=5f
.ends
