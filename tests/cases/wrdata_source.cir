wrdata reader fixtures
v1 a 0 sin(0 1 25meg)
r1 a b 1k
r2 b 0 1k
.tran 4n 40n 0 4n
.control
set num_threads=1
run
wrdata wrdata_pairs.txt v(a) v(b)
set wr_singlescale
wrdata wrdata_single.txt v(a) v(b)
.endc
.end
