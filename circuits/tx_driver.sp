.include circuits/sst_unit.sp
.include circuits/pad.sp

.subckt tx_driver msb lsb pad vddtx vss

* msb two units, lsb one, three held low
xu0 msb line vddtx vss sst_unit
xu1 msb line vddtx vss sst_unit
xu2 lsb line vddtx vss sst_unit
xu3 vss line vddtx vss sst_unit
xu4 vss line vddtx vss sst_unit
xu5 vss line vddtx vss sst_unit

* dummy on lsb so both nets carry two predriver inputs
xdummy lsb spare vddtx vss sst_unit
xwspare spare vss cparasitic c=10f

xwline line vss cparasitic c=20f
xwmsb msb vss cparasitic c=5f
xwlsb lsb vss cparasitic c=5f
xpad pad line vddtx vss pad
.ends
