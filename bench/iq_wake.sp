MACDOR quadrature pair: two wake-ups from power-down in HOLD with 10 mV DC at the RF port
.include ../spice/tia.spice
.include ../spice/bias.spice
.include ../spice/core_iq.spice
.include ../spice/seq.spice
.include ../spice/macdor_iq.spice
.include trim_code.sp
.include iq_trim_code.sp

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* CONTROL
* The two clock phases of the single macro's wake bench
vpd pds 0 pwl(0 {vddd} 1007.55n {vddd} 1007.65n 0 3.65u 0 3.6501u {vddd} 4679.425n {vddd} 4679.525n 0)
rpd pds pd 100
vclk clks 0 pulse(0 {vddd} 7n 100p 100p 15.525n 31.25n)
rclk clks clk 100
vhold hold 0 {vdd}

* LO IDLE
rlo lo 0 50

* RF
vrf rfsp rfsn 10m
rrfp rfsp rfp 50
rrfn rfsn rfn 50

xdut rfp rfn lo ifip ifin ifqp ifqn trim0 trim1 trim2 trim3 iqtrim0 iqtrim1 iqtrim2 iqtrim3
+ hold pd clk ready vdda vddd 0 macdor_iq

* IF LOAD
cifip ifip 0 0.5p
cifin ifin 0 0.5p
rifi ifip ifin 20k
cifqp ifqp 0 0.5p
cifqn ifqn 0 0.5p
rifq ifqp ifqn 20k

.control
save v(pd) v(ifip) v(ifin) v(ifqp) v(ifqn) v(ready) v(xdut.bias_en) v(xdut.if_rst_n) v(xdut.xcore.vcm) v(xdut.xcore.vgb) vdda#branch
tran 0.2n 7.3u 0 2n
rusage time totiter traniter tranpoints tranaccept tranrej
let idda = -vdda#branch
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata iq_wake.txt v(pd) v(ifip) v(ifin) v(ifqp) v(ifqn) v(ready) v(xdut.bias_en) v(xdut.if_rst_n) v(xdut.xcore.vcm) v(xdut.xcore.vgb) idda
.endc
.end
