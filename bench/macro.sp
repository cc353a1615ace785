MACDOR macro: wake from power-down, then RF at LO plus 10 MHz to the IF
.include ../spice/tia.spice
.include ../spice/core.spice
.include ../spice/seq.spice
.include ../spice/macdor.spice
.include trim_code.sp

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

* LO
* 0 dBm available from 50 ohm
vlo los 0 sin(0 0.6325 5.8g)
rlo los lo 50

* RF
* -40 dBm available from a floating 100 ohm source, 8.94 mV peak EMF
vrf rfsp rfsn sin(0 8.944m 5.81g)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

xdut rfp rfn lo ifp ifn trim0 trim1 trim2 trim3 hold pd clk ready vdda vddd 0 macdor

* IF LOAD
cifp ifp 0 0.5p
cifn ifn 0 0.5p
rif ifp ifn 20k

.control
save v(rfp) v(rfn) v(ifp) v(ifn) v(ready)
tran 5p 1.04u 0.7u 8p
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata macro.txt v(rfp) v(rfn) v(ifp) v(ifn) v(ready)
.endc
.end
