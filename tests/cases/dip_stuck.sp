stuck case: 100 MHz before a dip to 0.3 V, five pulses as the supply returns, then no clock
vsup sup 0 pwl(0 1.2 0.3u 1.2 0.4u 0.3 1.4u 0.3 2.4u 1.2)
ven en 0 pwl(0 0 20n 0 20.1n 1.2)
vbefore clk resumed pulse(0 1.2 25n 50p 50p 4.95n 10n 25)
vresumed resumed 0 pulse(0 1.2 2.35u 50p 50p 4.95n 10n 5)
rload clk 0 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.1n 4.35u 0 0.5n
wrdata dip_stuck.txt v(sup) v(en) v(clk)
quit
.endc
.end
