.include circuits/ser_mux2.sp

.subckt tx_serializer d0 d1 d2 d3 d4 d5 d6 d7 ck1 ck2 ck4 y vdd vss

* first stage at 250 MHz, pairs four bits apart
xm0 d0 d4 ck4 s0 vdd vss ser_mux2
xm1 d2 d6 ck4 s1 vdd vss ser_mux2
xm2 d1 d5 ck4 s2 vdd vss ser_mux2
xm3 d3 d7 ck4 s3 vdd vss ser_mux2

* second stage at 500 MHz
xm4 s0 s1 ck2 t0 vdd vss ser_mux2
xm5 s2 s3 ck2 t1 vdd vss ser_mux2

* last stage at 1 GHz
xm6 t0 t1 ck1 y vdd vss ser_mux2

xws0 s0 vss cparasitic c=3f
xws1 s1 vss cparasitic c=3f
xws2 s2 vss cparasitic c=3f
xws3 s3 vss cparasitic c=3f
xwt0 t0 vss cparasitic c=3f
xwt1 t1 vss cparasitic c=3f
.ends
