MACDOR quadrature pair core: enables high, RF at LO plus 10 MHz, I/Q phase of the gate drives and of both IF outputs
.include ../spice/tia.spice
.include ../spice/bias.spice
.include ../spice/core_iq.spice
.include trim_code.sp
.include iq_trim_code.sp
.include iq_drive.sp

* STEP CONTROL
* Trapezoidal steps of 4 ps. Gear at 4 ps damps the LO and moved the I/Q phase by 0.3 degree; against
* gear at 2 ps at tt the gate drives' and the outputs' I/Q phase agree within 0.01 degree
.option reltol=1e-3 method=trap

* SUPPLIES AND ENABLES
vdda vdda 0 {vdd}
ven bias_en 0 {vddd}
vrstn if_rst_n 0 {vddd}
vhold hold 0 0

* LO AND RF
vlo los 0 sin(0 {lo_iq_emf} 5.8g)
rlo los lo 50
vrf rfsp rfsn sin(0 8.944m 5.81g)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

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
save v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn) v(xcore.lopi) v(xcore.loni) v(xcore.lopq) v(xcore.lonq) v(xcore.ringip) v(xcore.ringin) v(xcore.ringqp) v(xcore.ringqn)
tran 1n 160n 0 4p
rusage time totiter traniter tranpoints tranaccept tranrej
let lopi = v(xcore.lopi)
let loni = v(xcore.loni)
let lopq = v(xcore.lopq)
let lonq = v(xcore.lonq)
let ringip = v(xcore.ringip)
let ringin = v(xcore.ringin)
let ringqp = v(xcore.ringqp)
let ringqn = v(xcore.ringqn)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata iq_conversion.txt v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn) lopi loni lopq lonq ringip ringin ringqp ringqn
.endc
.end
