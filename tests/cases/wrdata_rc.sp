rc low-pass for the wrdata table format
v1 a 0 pulse(0 1 0 1n 1n 5n 10n) ac 1
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
tran 20p 3n
wrdata wrdata_tran.txt v(a) v(b)
ac dec 1 1e6 1e9
wrdata wrdata_ac.txt v(a) v(b)
.endc
.end
