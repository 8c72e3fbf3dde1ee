.include circuits/txclk_buf.sp
.include circuits/ser_mux2.sp
.include circuits/sst_unit.sp
.include circuits/pad.sp
.include circuits/clk_delay.sp

.subckt tx_clock ck90 rstb s0 s1 s2 s3 padp padn vddtx vss

xckin ck90 ckin vddtx vss txclk_buf

* sampling phase, a static tap from training
xdelay ckin s0 s1 s2 s3 ck vddtx vss clk_delay
xwckin ckin vss cparasitic c=5f

* the data lane's last mux with fixed inputs, so clkp follows ck90 and clkn is its inverse
xmuxp vss vddtx ck clkp vddtx vss ser_mux2
xmuxn vddtx vss ck clkn vddtx vss ser_mux2

* per line three units toggle and three are held low, so the swing spans levels 0 to 3
xp0 clkp linep vddtx vss sst_unit
xp1 clkp linep vddtx vss sst_unit
xp2 clkp linep vddtx vss sst_unit
xp3 vss linep vddtx vss sst_unit
xp4 vss linep vddtx vss sst_unit
xp5 vss linep vddtx vss sst_unit
xn0 clkn linen vddtx vss sst_unit
xn1 clkn linen vddtx vss sst_unit
xn2 clkn linen vddtx vss sst_unit
xn3 vss linen vddtx vss sst_unit
xn4 vss linen vddtx vss sst_unit
xn5 vss linen vddtx vss sst_unit

xwck ck vss cparasitic c=8f
xwclkp clkp vss cparasitic c=5f
xwclkn clkn vss cparasitic c=5f
xwlinep linep vss cparasitic c=20f
xwlinen linen vss cparasitic c=20f
xpadp padp linep vddtx vss pad
xpadn padn linen vddtx vss pad
.ends
