.include circuits/slicer.sp
.include circuits/therm_dec.sp
.include circuits/demux4.sp

.subckt rx_lane inp inn cka ckb dcka dckb ck2 ck4
+ ca0_0 ca0_1 ca0_2 ca0_3 ca0_4 ca0_5 ca0_6 ca0_7
+ ca1_0 ca1_1 ca1_2 ca1_3 ca1_4 ca1_5 ca1_6 ca1_7
+ ca2_0 ca2_1 ca2_2 ca2_3 ca2_4 ca2_5 ca2_6 ca2_7
+ cb0_0 cb0_1 cb0_2 cb0_3 cb0_4 cb0_5 cb0_6 cb0_7
+ cb1_0 cb1_1 cb1_2 cb1_3 cb1_4 cb1_5 cb1_6 cb1_7
+ cb2_0 cb2_1 cb2_2 cb2_3 cb2_4 cb2_5 cb2_6 cb2_7
+ am0 am1 am2 am3 al0 al1 al2 al3 bm0 bm1 bm2 bm3 bl0 bl1 bl2 bl3
+ vdd vss

* slicer routing from the ctle, counted in the ctle's 85 ff load
xwinp inp vss cparasitic c=30f
xwinn inn vss cparasitic c=30f

* phase a, slicers 0 to 2 at the lower, middle and upper thresholds
xsa0 inp inn cka ca0_0 ca0_1 ca0_2 ca0_3 ca0_4 ca0_5 ca0_6 ca0_7 ta0 ta0b vdd vss slicer
xsa1 inp inn cka ca1_0 ca1_1 ca1_2 ca1_3 ca1_4 ca1_5 ca1_6 ca1_7 ta1 ta1b vdd vss slicer
xsa2 inp inn cka ca2_0 ca2_1 ca2_2 ca2_3 ca2_4 ca2_5 ca2_6 ca2_7 ta2 ta2b vdd vss slicer
xdeca ta0 ta1 ta2 msba lsba vdd vss therm_dec
xdmma msba dcka ck2 ck4 am0 am1 am2 am3 vdd vss demux4
xdmla lsba dcka ck2 ck4 al0 al1 al2 al3 vdd vss demux4
xwcka cka vss cparasitic c=15f
xwmsba msba vss cparasitic c=3f
xwlsba lsba vss cparasitic c=3f

* phase b, slicers 0 to 2 at the lower, middle and upper thresholds
xsb0 inp inn ckb cb0_0 cb0_1 cb0_2 cb0_3 cb0_4 cb0_5 cb0_6 cb0_7 tb0 tb0b vdd vss slicer
xsb1 inp inn ckb cb1_0 cb1_1 cb1_2 cb1_3 cb1_4 cb1_5 cb1_6 cb1_7 tb1 tb1b vdd vss slicer
xsb2 inp inn ckb cb2_0 cb2_1 cb2_2 cb2_3 cb2_4 cb2_5 cb2_6 cb2_7 tb2 tb2b vdd vss slicer
xdecb tb0 tb1 tb2 msbb lsbb vdd vss therm_dec
xdmmb msbb dckb ck2 ck4 bm0 bm1 bm2 bm3 vdd vss demux4
xdmlb lsbb dckb ck2 ck4 bl0 bl1 bl2 bl3 vdd vss demux4
xwckb ckb vss cparasitic c=15f
xwmsbb msbb vss cparasitic c=3f
xwlsbb lsbb vss cparasitic c=3f
.ends
