start delay case: off falls at 5 ns, the ramp current rises from 10 ns at 5 uA/ns to 150 uA, then settles to 100 uA
vsup sup 0 1.2
voff off 0 pwl(0 1.2 5n 1.2 5.05n 0)
viramp iramp 0 pwl(0 0 10n 0 40n 150u 80n 100u 150n 100u)

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.1n 150n 0 0.1n
let i_ramp = v(iramp)
wrdata model_wake_start.txt v(sup) v(off) i_ramp
quit
.endc
.end
