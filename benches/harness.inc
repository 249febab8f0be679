* the IP between its supply network, kit input buffers and the kit clock buffer
* a deck adds vsup (sup) and ven (en_drv), and may alter vpd's pwl
.param code=16 en_on_ip=0 pd_start=0

rsup sup sup_r 10
lsup sup_r vdd_ip 1n
vlogic vdd_logic 0 {vdd}

* en buffer on the steady logic supply, or on the IP's own supply node with en_on_ip=1
ren_logic vdd_logic vdd_en {en_on_ip ? 1e9 : 1e-3}
ren_ip vdd_ip vdd_en {en_on_ip ? 1e-3 : 1e9}
xen en en_drv vdd_en 0 sg13g2_buf_1

* pd buffer on the logic supply, low unless a deck alters it
vpd pd_drv 0 pwl(0 {pd_start*vdd} 1 {pd_start*vdd})
xpd pd pd_drv vdd_logic 0 sg13g2_buf_1

vtrim4 trim4_drv 0 {vdd*(floor(code/16)-2*floor(code/32))}
vtrim3 trim3_drv 0 {vdd*(floor(code/8)-2*floor(code/16))}
vtrim2 trim2_drv 0 {vdd*(floor(code/4)-2*floor(code/8))}
vtrim1 trim1_drv 0 {vdd*(floor(code/2)-2*floor(code/4))}
vtrim0 trim0_drv 0 {vdd*(code-2*floor(code/2))}
xtrim4 trim4 trim4_drv vdd_logic 0 sg13g2_buf_1
xtrim3 trim3 trim3_drv vdd_logic 0 sg13g2_buf_1
xtrim2 trim2 trim2_drv vdd_logic 0 sg13g2_buf_1
xtrim1 trim1 trim1_drv vdd_logic 0 sg13g2_buf_1
xtrim0 trim0 trim0_drv vdd_logic 0 sg13g2_buf_1

xdut vdd_ip 0 en pd trim4 trim3 trim2 trim1 trim0 clk osc_top

* the latch and run bit start low, so the operating point is the defined disabled state
* the wake count is done at the operating point with pd low, and cleared with pd high
.ic v(xdut.xlatch.q)=0 v(xdut.xlatch.run)=0
.ic v(xdut.xlatch.count)={vdd*(1-pd_start)} v(xdut.xlatch.ready_b)={vdd*(1-pd_start)}
* an operating point without those initial conditions, as for a noise analysis, finds the same state
.nodeset v(xdut.xlatch.q)=0 v(xdut.xlatch.run)=0
.nodeset v(xdut.xlatch.count)={vdd*(1-pd_start)} v(xdut.xlatch.ready_b)={vdd*(1-pd_start)}

xclk clk_out clk vdd_logic 0 sg13g2_buf_8
cload clk_out 0 50f
