* tian_two_pole.cir    Two-pole loop with a known margin
* A0 = 1e4 into a 1 kohm / 1 Mohm divider, p1 = 10 Hz and p2 = 1.5 GB, so
* the loop gain is 9990/((1+s/p1)(1+s/p2)) and its margin is 60 deg.

* ---------------------------------------------------------------- loop
e1  n1  0  y   0  -1e4
r1  n1  n2  1k
c1  n2  0   15.91549u
e2  n3  0  n2  0  1
r2  n3  n4  1k
c2  n4  0   1.062113n
e3  n5  0  n4  0  1
ro  n5  x   1k
rl  y   0   1meg

* ---------------------------------------------------------------- injection
vi  y  x  dc 0  ac 1
ii  0  x  dc 0  ac 0

.control
set wr_singlescale
ac dec 50 1 10meg
let vx1 = v(x)
alter @ii[acmag] = 1
alter @vi[acmag] = 0
ac dec 50 1 10meg
let ix2 = -i(vi)
wrdata tian.txt ac1.vx1 ix2
.endc
.end
