MACDOR quadrature pair supply: both channels active with the LO running, sequencer cells in their ready state
.include ../spice/tia.spice
.include ../spice/bias.spice
.include ../spice/core_iq.spice
.include $ROOT/build/seq/macdor_seq_cells.spice
.include trim_code.sp
.include iq_trim_code.sp
.include iq_drive.sp

* STEP CONTROL
.option reltol=1e-3

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* ENABLES
vbias_en bias_en 0 {vddd}
vrstn if_rst_n 0 {vddd}
vhold hold 0 0

* SEQUENCER
* Averaged over 8 clocks after 0.5 us, in its READY state, as in the single macro's supply bench
vpd pds 0 pwl(0 {vddd} 100p 0)
rpd pds pd 100
vclk clks 0 pulse(0 {vddd} 7n 100p 100p 15.525n 31.25n)
rclk clks clk 100

* LO
* Starts after the sequencer's window; VDDA is averaged over 116 LO periods from 40 ns later
vlo los 0 sin(0 {lo_iq_emf} 5.8g 0.75u)
rlo los lo 50

* RF IDLE
rrfp rfp rfc 50
rrfn rfn rfc 50
crf rfc 0 1p

xcore rfp rfn lo ifip ifin ifqp ifqn trim0 trim1 trim2 trim3 iqtrim0 iqtrim1 iqtrim2 iqtrim3
+ hold bias_en if_rst_n vdda 0 core_iq
xseq clk pd seq_bias_en seq_if_rst_n ready vddd 0 macdor_seq_cells

* LOADS
cifip ifip 0 0.5p
cifin ifin 0 0.5p
rifi ifip ifin 20k
cifqp ifqp 0 0.5p
cifqn ifqn 0 0.5p
rifq ifqp ifqn 20k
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
