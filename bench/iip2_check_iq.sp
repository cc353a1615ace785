MACDOR iip2_check_iq: two tones at LO plus 10 and 20 MHz into the quadrature pair's core, the second tone in both signs
.include ../spice/tia.spice
.include ../spice/bias.spice
.include ../spice/core_iq.spice
.include trim_code.sp
.include iq_trim_code.sp
.include iq_drive.sp

* STEP CONTROL
* Tones of 8.9 mV EMF each, the specification's -40 dBm. At 35.6 mV the IF swings 0.25 to 0.34 V a tone
* and the TIA's own product grows 3 to 8 times faster than the square under mismatch, which reads IIP2
* 10 to 20 dB low. reltol 1e-4 with a 4 ps ceiling leaves about 2 uV of noise in the IM2 output, so the
* figure without mismatch, where the product is a few uV, is a bound rather than a measurement.
.option reltol=1e-4

* SUPPLIES AND ENABLES
vdda vdda 0 {vdd}
ven bias_en 0 {vddd}
vrstn if_rst_n 0 {vddd}
vhold hold 0 0

* LO AND RF
* Two tones in series from a floating 100 ohm source. LO and RF start at 0, and 5.8, 5.81 and 5.82 GHz
* are commensurate over the 100 ns window from 40 ns.
.param tone_emf=8.9m tone_sign=1
vlo los 0 sin(0 {lo_iq_emf} 5.8g)
rlo los lo 50
vrf1 rfsp rfsm sin(0 {tone_emf} 5.81g)
vrf2 rfsm rfsn sin(0 {tone_sign*tone_emf} 5.82g)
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

* TWO RUNS
* With the second tone reversed the 10 MHz output goes from F + M to F - M, so the sum holds 2F and the difference 2M
.control
save v(rfsp) v(rfsm) v(rfsn) v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn)
set wr_singlescale
set wr_vecnames
option numdgt=10

tran 1n 140n 39n 4p
rusage time tranpoints tranaccept tranrej
let tone1 = v(rfsp) - v(rfsm)
let tone2 = v(rfsm) - v(rfsn)
wrdata iip2_plus.txt tone1 tone2 v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn)

alterparam tone_sign=-1
reset
tran 1n 140n 39n 4p
rusage time tranpoints tranaccept tranrej
let tone1 = v(rfsp) - v(rfsm)
let tone2 = v(rfsm) - v(rfsn)
wrdata iip2_minus.txt tone1 tone2 v(rfp) v(rfn) v(ifip) v(ifin) v(ifqp) v(ifqn)
.endc
.end
