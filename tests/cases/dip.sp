dip case: 100 MHz before a dip to 0.3 V, 98.04 MHz for three periods from 2 us after the supply is back at 1.08 V
vsup sup 0 pwl(0 1.2 0.25u 1.2 0.35u 0.3 1.35u 0.3 2.35u 1.2)
ven en 0 pwl(0 0 20n 0 20.1n 1.2)
vskipped clk before pulse(0 1.2 25n 50p 50p 6.2n 12.5n 5)
vbefore before resumed pulse(0 1.2 87.5n 50p 50p 2.95n 10n 12)
vresumed resumed window pulse(0 1.2 3u 50p 50p 3.25n 11n 110)
vwindow1 window second pulse(0 1.2 4.22u 50p 50p 2.95n 10n 1)
vwindow2 second third pulse(0 1.2 4.23u 50p 50p 3.01n 10.2n 1)
vwindow3 third later pulse(0 1.2 4.2402u 50p 50p 3.07n 10.4n 1)
vlater later 0 pulse(0 1.2 4.2506u 50p 50p 3.55n 12n 3)
rload clk 0 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.1n 4.3u 0 0.5n
wrdata dip.txt v(sup) v(en) v(clk)
quit
.endc
.end
