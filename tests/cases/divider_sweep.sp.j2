* divider sweep, a runner case of {{ points }} rows
V1 a 0 0
R1 a b 1k
R2 b 0 {{ lower }}
.control
dc v1 0 {{ (points - 1) * 0.1 }} 0.1
let half = v(b)
set wr_singlescale
set wr_vecnames
wrdata sweep.dat half
.endc
.end
