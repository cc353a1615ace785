MACDOR wake: two wake-ups from power-down in HOLD with 10 mV DC at the RF port
.include ../spice/tia.spice
.include ../spice/core.spice
.include ../spice/seq.spice
.include ../spice/macdor.spice
.include trim_code.sp

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* CONTROL
* Clock edges cross mid-supply at 7.05 ns + k 31.25 ns. PD is high for 1 us before each wake-up.
* The first fall comes 0.5 ns after edge 32, the worst phase; the second comes half a period
* later in the clock cycle, 0.5 ns after edge 149 plus 15.625 ns.
vpd pds 0 pwl(0 {vddd} 1007.55n {vddd} 1007.65n 0 3.65u 0 3.6501u {vddd} 4679.425n {vddd} 4679.525n 0)
rpd pds pd 100
vclk clks 0 pulse(0 {vddd} 7n 100p 100p 15.525n 31.25n)
rclk clks clk 100
vhold hold 0 {vdd}

* LO IDLE
rlo lo 0 50

* RF
* 10 mV DC behind a floating 100 ohm source
vrf rfsp rfsn 10m
rrfp rfsp rfp 50
rrfn rfsn rfn 50

xdut rfp rfn lo ifp ifn trim0 trim1 trim2 trim3 hold pd clk ready vdda vddd 0 macdor

* IF LOAD
cifp ifp 0 0.5p
cifn ifn 0 0.5p
rif ifp ifn 20k

.control
save v(pd) v(ifp) v(ifn) v(ready) v(xdut.bias_en) v(xdut.if_rst_n) v(xdut.xcore.vcm) v(xdut.xcore.vgb) vdda#branch
tran 0.2n 7.3u 0 2n
rusage time totiter traniter tranpoints tranaccept tranrej
let idda = -vdda#branch
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata wake.txt v(pd) v(ifp) v(ifn) v(ready) v(xdut.bias_en) v(xdut.if_rst_n) v(xdut.xcore.vcm) v(xdut.xcore.vgb) idda
.endc
.end
