MACDOR macro: wake from power-down, then RF at LO plus 10 MHz to the IF
.include ../spice/tia.spice
.include ../spice/core.spice
.include ../spice/seq.spice
.include ../spice/macdor.spice
.include trim_code.sp

* STEP CONTROL
* With the LO running, reltol 1e-4 held the step near 1.9 ps by truncation error with 30 % of steps
* rejected. At 1e-3 with a 4 ps ceiling the gain agrees with a run at 1e-4 within 0.1 dB (doc/costs.rst).
.option reltol=1e-3

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* CONTROL
* PD falls at 0; the clock comes through 100 ohm with 100 ps edges
vpd pds 0 pwl(0 {vddd} 100p 0)
rpd pds pd 100
vclk clks 0 pulse(0 {vddd} 7n 100p 100p 15.525n 31.25n)
rclk clks clk 100
vhold hold 0 0

* LO AND RF
* Both start at 290 ns, 155 ns before READY, as a duty-cycled radar starts them with the chirp.
* LO is 0 dBm from 50 ohm; RF is -40 dBm from a floating 100 ohm source, 8.94 mV peak EMF
vlo los 0 sin(0 0.6325 5.8g 290n)
rlo los lo 50
vrf rfsp rfsn sin(0 8.944m 5.81g 290n)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

xdut rfp rfn lo ifp ifn trim0 trim1 trim2 trim3 hold pd clk ready vdda vddd 0 macdor

* IF LOAD
cifp ifp 0 0.5p
cifn ifn 0 0.5p
rif ifp ifn 20k

.control
save v(rfp) v(rfn) v(ifp) v(ifn) v(ready)
tran 1n 0.62u 0.4u 4p
rusage time totiter traniter tranpoints tranaccept tranrej
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata macro.txt v(rfp) v(rfn) v(ifp) v(ifn) v(ready)
.endc
.end
