.subckt rx_term in vss
xr in vss vss rppd w=20u l=3.6u b=0 $ 50 ohm at typical, 20 um wide for 6 ma
.ends
