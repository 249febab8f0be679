dip case: 100 MHz on average in periods 11 to 20 before a dip to 0.3 V, 98.04 MHz for three periods from 2 us after the supply is back at 1.08 V
vsup sup 0 pwl(0 1.2 0.3u 1.2 0.4u 0.3 1.4u 0.3 2.4u 1.2)
ven en 0 pwl(0 0 20n 0 20.1n 1.2)
vskipped clk before pulse(0 1.2 25n 50p 50p 6.2n 12.5n 10)
vshort before long pulse(0 1.2 150n 50p 50p 2.95n 20n 5)
vlong long settled pulse(0 1.2 159.8n 50p 50p 2.95n 20n 5)
vsettled settled resumed pulse(0 1.2 250n 50p 50p 3.55n 12n 2)
vresumed resumed window pulse(0 1.2 3u 50p 50p 3.25n 11n 115)
vwindow1 window second pulse(0 1.2 4.27u 50p 50p 2.95n 10n 1)
vwindow2 second third pulse(0 1.2 4.28u 50p 50p 3.01n 10.2n 1)
vwindow3 third later pulse(0 1.2 4.2902u 50p 50p 3.07n 10.4n 1)
vlater later 0 pulse(0 1.2 4.3006u 50p 50p 3.55n 12n 3)
rload clk 0 1k

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.1n 4.35u 0 0.5n
wrdata dip.txt v(sup) v(en) v(clk)
quit
.endc
.end
