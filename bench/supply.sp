MACDOR supply: core active with the LO running, sequencer cells in their ready state
.include ../spice/tia.spice
.include ../spice/core.spice
.include $ROOT/build/seq/macdor_seq_cells.spice
.include trim_code.sp

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* ENABLES
ven bias_en 0 {vddd}
vrstn if_rst_n 0 {vddd}
vhold hold 0 0

* SEQUENCER
* PD falls at 0, so the cells reach READY near 0.9 us and are clocked there
vpd pds 0 pwl(0 {vddd} 100p 0)
rpd pds pd 100
vclk clks 0 pulse(0 {vddd} 7n 100p 100p 15.525n 31.25n)
rclk clks clk 100

* LO
* Starts at 0.95 us, so only the last 175 ns need LO-rate steps
vlo los 0 sin(0 0.6325 5.8g 0.95u)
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
tran 1n 1.125u
let threshold = v(vddd)[0]/2
meas tran ready_at when v(ready)=$&threshold rise=1
meas tran ia avg i(vdda) from=1u to=1.125u
meas tran id avg i(vddd) from=1u to=1.125u
let idda_ma = -ia*1e3
let iddd_ma = -id*1e3
let idd_ma = idda_ma + iddd_ma
let ready_us = ready_at*1e6
print idda_ma iddd_ma idd_ma ready_us
.endc
.end
