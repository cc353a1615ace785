MACDOR supply: core active with the LO running, sequencer cells clocked in their ready state
.include ../spice/tia.spice
.include ../spice/core.spice
.include $ROOT/build/seq/macdor_seq_cells.spice
.include trim_code.sp

* STEP CONTROL
* As in the macro bench, reltol 1e-3 nearly triples the LO-rate step; the mean current needs no step ceiling
.option reltol=1e-3

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* ENABLES
vbias_en bias_en 0 {vddd}
vrstn if_rst_n 0 {vddd}
vhold hold 0 0

* SEQUENCER
* PD falls at 0, so the cells reach READY near 0.47 us; VDDD is averaged over 8 clocks after 0.5 us
vpd pds 0 pwl(0 {vddd} 100p 0)
rpd pds pd 100
vclk clks 0 pulse(0 {vddd} 7n 100p 100p 15.525n 31.25n)
rclk clks clk 100

* LO
* Starts at 0.75 us, after the sequencer's window, and VDDA is averaged over 116 LO periods from
* 40 ns later, so that only 60 ns need LO-rate steps with about 500 kit-cell devices in the deck.
* The two supplies feed separate circuits, so their windows need not coincide.
vlo los 0 sin(0 0.6325 5.8g 0.75u)
rlo los lo 50

* RF IDLE
rrfp rfp rfc 50
rrfn rfn rfc 50
crf rfc 0 1p

xcore rfp rfn lo ifp ifn trim0 trim1 trim2 trim3 hold bias_en if_rst_n vdda 0 core
xseq clk pd seq_bias_en seq_if_rst_n ready vddd 0 macdor_seq_cells

* LOADS
cifp ifp 0 0.5p
cifn ifn 0 0.5p
rif ifp ifn 20k
cseqa seq_bias_en 0 5f
cseqb seq_if_rst_n 0 5f
cready ready 0 5f

.control
save i(vdda) i(vddd) v(ready) v(vddd)
tran 1n 0.81u
rusage time totiter traniter tranpoints tranaccept tranrej
let threshold = v(vddd)[0]/2
meas tran ready_at when v(ready)=$&threshold rise=1
meas tran id avg i(vddd) from=0.5u to=0.75u
meas tran ia avg i(vdda) from=0.79u to=0.81u
let idda_ma = -ia*1e3
let iddd_ma = -id*1e3
let idd_ma = idda_ma + iddd_ma
let ready_us = ready_at*1e6
print idda_ma iddd_ma idd_ma ready_us
.endc
.end
