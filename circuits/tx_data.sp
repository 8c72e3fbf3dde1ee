.include circuits/txclk_buf.sp
.include circuits/tx_serializer.sp
.include circuits/tx_driver.sp

.subckt tx_data ck1 ck2 ck4 m0 m1 m2 m3 m4 m5 m6 m7 l0 l1 l2 l3 l4 l5 l6 l7 pad vddtx vss

* the lane's own clock buffers, alike so that the three clocks keep their spacing
* on ck1 it is the second half of the delay D, which moves the last stage's sampling
* later against the divided clocks. keep D under about 200 ps at the fast corner, or
* the d1 latch of that stage loses its hold margin.
xbuf1 ck1 ck1l vddtx vss txclk_buf
xbuf2 ck2 ck2l vddtx vss txclk_buf
xbuf4 ck4 ck4l vddtx vss txclk_buf

xsermsb m0 m1 m2 m3 m4 m5 m6 m7 ck1l ck2l ck4l msb vddtx vss tx_serializer
xserlsb l0 l1 l2 l3 l4 l5 l6 l7 ck1l ck2l ck4l lsb vddtx vss tx_serializer
xdriver msb lsb pad vddtx vss tx_driver

xwck1 ck1l vss cparasitic c=10f
xwck2 ck2l vss cparasitic c=10f
xwck4 ck4l vss cparasitic c=12f
xwmsb msb vss cparasitic c=5f
xwlsb lsb vss cparasitic c=5f
.ends
