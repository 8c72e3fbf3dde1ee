.include circuits/pad.sp
.include circuits/rx_term.sp
.include circuits/ctle.sp

.subckt rx_front in vref outp outn pk0 pk1 cal padnode vdd vss
xpad in padnode vdd vss pad
xterm padnode vss rx_term
xctle padnode vref outp outn pk0 pk1 cal vdd vss ctle
.ends
