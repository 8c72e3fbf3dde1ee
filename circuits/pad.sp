.subckt pad pad core vdd vss
xbond pad bondpad size=60u
xmetal pad vss cparasitic c=129f $ pad metal, 200 fF with the diodes and strap at 0 V
xesdp vdd pad vss diodevdd_2kv
xesdn vdd pad vss diodevss_2kv
* pad to core strap
xstrap pad core vss rppd w=100u l=0.4u b=0 $ wide and short, 1.7 ohm
.ends
