MACDOR quadrature pair: gate drives of both rings and LO at their IF nodes, RF idle
.include ../spice/tia.spice
.include ../spice/bias.spice
.include ../spice/core_iq.spice
.include trim_code.sp
.include iq_trim_code.sp
.include iq_drive.sp

* STEP CONTROL
* Trapezoidal steps of 4 ps over 15 ns. Against 2 ps gear steps over 30 ns at tt, the gate amplitudes agree
* within 0.1 %, the I/Q phase within 0.01 degree and the isolation within 0.02 dB; gear at 4 ps took 2 %
* off the gate amplitudes by its damping
.option method=trap

* SUPPLIES AND ENABLES
vdda vdda 0 {vdd}
ven bias_en 0 {vddd}
vrstn if_rst_n 0 {vddd}
vhold hold 0 0

* LO
vlo los 0 sin(0 {lo_iq_emf} 5.8g)
rlo los lo 50

* RF IDLE
rrfp rfp rfc 50
rrfn rfn rfc 50
crf rfc 0 1p

xcore rfp rfn lo ifip ifin ifqp ifqn trim0 trim1 trim2 trim3 iqtrim0 iqtrim1 iqtrim2 iqtrim3
+ hold bias_en if_rst_n vdda 0 core_iq

* IF LOAD
cifip ifip 0 0.5p
cifin ifin 0 0.5p
rifi ifip ifin 20k
cifqp ifqp 0 0.5p
cifqn ifqn 0 0.5p
rifq ifqp ifqn 20k

.control
save v(xcore.lopi) v(xcore.loni) v(xcore.lopq) v(xcore.lonq) v(xcore.ringip) v(xcore.ringin) v(xcore.ringqp) v(xcore.ringqn)
+ v(xcore.vcm) v(ifip) v(ifin) v(ifqp) v(ifqn)
tran 4p 15n 0 4p
rusage time totiter traniter tranpoints tranaccept tranrej
let lopi = v(xcore.lopi)
let loni = v(xcore.loni)
let lopq = v(xcore.lopq)
let lonq = v(xcore.lonq)
let ringip = v(xcore.ringip)
let ringin = v(xcore.ringin)
let ringqp = v(xcore.ringqp)
let ringqn = v(xcore.ringqn)
let vcm = v(xcore.vcm)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata iq_lo.txt lopi loni lopq lonq ringip ringin ringqp ringqn vcm v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
