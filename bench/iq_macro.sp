MACDOR quadrature pair: wake from power-down, then RF at LO plus 10 MHz to both IF outputs
.include ../spice/tia.spice
.include ../spice/bias.spice
.include ../spice/core_iq.spice
.include ../spice/seq.spice
.include ../spice/macdor_iq.spice
.include trim_code.sp
.include iq_trim_code.sp
.include iq_drive.sp

* STEP CONTROL
* Trapezoidal steps at reltol 1e-3 with trtol 0.4 and no ceiling. Gear damps the LO at the 4 ps of the
* single macro's deck, and a 4 ps ceiling also holds the 290 ns before the LO starts, which put the run
* over its 10 CPU minutes. At tt the gains agree with gear at reltol 1e-4 within 0.04 dB and the I/Q
* phase within 0.1 degree (doc/costs.rst)
.option reltol=1e-3 method=trap trtol=0.4

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* CONTROL
vpd pds 0 pwl(0 {vddd} 100p 0)
rpd pds pd 100
vclk clks 0 pulse(0 {vddd} 7n 100p 100p 15.525n 31.25n)
rclk clks clk 100
vhold hold 0 0

* LO AND RF
* Both start at 290 ns, about 150 ns before READY, as in the single macro's bench
vlo los 0 sin(0 {lo_iq_emf} 5.8g 290n)
rlo los lo 50
vrf rfsp rfsn sin(0 8.944m 5.81g 290n)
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
save v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn) v(ready)
tran 1n 0.62u 0.4u
rusage time totiter traniter tranpoints tranaccept tranrej
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata iq_macro.txt v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn) v(ready)
.endc
.end
