* stand-in slicer for the ladder deck: ideal r-2r ladders on the threshold gates
.subckt slicer inp inn ck d0 d1 d2 d3 d4 d5 d6 d7 q qb vdd vss

* code drivers, n is the inverted bit and p the bit
ep0 p0 vss d0 vss 1
ep1 p1 vss d1 vss 1
ep2 p2 vss d2 vss 1
ep3 p3 vss d3 vss 1
ep4 p4 vss d4 vss 1
ep5 p5 vss d5 vss 1
ep6 p6 vss d6 vss 1
ep7 p7 vss d7 vss 1
en0 n0 vss vdd d0 1
en1 n1 vss vdd d1 1
en2 n2 vss vdd d2 1
en3 n3 vss vdd d3 1
en4 n4 vss vdd d4 1
en5 n5 vss vdd d5 1
en6 n6 vss vdd d6 1
en7 n7 vss vdd d7 1

* positive ladder on the code with d7 inverted
rtp vss ap0 20k
rlp0 p0 ap0 20k
rrp0 ap0 ap1 10k
rlp1 p1 ap1 20k
rrp1 ap1 ap2 10k
rlp2 p2 ap2 20k
rrp2 ap2 ap3 10k
rlp3 p3 ap3 20k
rrp3 ap3 ap4 10k
rlp4 p4 ap4 20k
rrp4 ap4 ap5 10k
rlp5 p5 ap5 20k
rrp5 ap5 ap6 10k
rlp6 p6 ap6 20k
rrp6 ap6 g2 10k
rlp7 n7 g2 20k

* negative ladder on its complement
rtn vss an0 20k
rln0 n0 an0 20k
rrn0 an0 an1 10k
rln1 n1 an1 20k
rrn1 an1 an2 10k
rln2 n2 an2 20k
rrn2 an2 an3 10k
rln3 n3 an3 20k
rrn3 an3 an4 10k
rln4 n4 an4 20k
rrn4 an4 an5 10k
rln5 n5 an5 20k
rrn5 an5 an6 10k
rln6 n6 an6 20k
rrn6 an6 g1 10k
rln7 p7 g1 20k

* outputs held low
rq q vss 100k
rqb qb vss 100k
.ends
