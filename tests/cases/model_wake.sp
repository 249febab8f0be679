wake case: pd falls at 20 ns, clk held low until 188 ns, then 100 MHz
vsup sup 0 1.2
vpd pd 0 pwl(0 1.2 20n 1.2 20.1n 0)
vclk clk 0 pulse(0 1.2 188n 0.1n 0.1n 4.9n 10n 3)
rload clk 0 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.1n 220n 0 0.1n
wrdata model_wake.txt v(sup) v(pd) v(clk)
quit
.endc
.end
