MACDOR wake: PD falls with the ring in HOLD and 10 mV DC at the RF port, two clock phases
.include ../spice/tia.spice
.include ../spice/core.spice
.include $ROOT/build/seq/macdor_seq_cells.spice
.include ../spice/seq.spice
.include ../spice/macdor.spice
.include trim_code.sp

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* CONTROL
* PD high for 1 us, then falls; phase b's clock lags phase a's by half a period
vpd pds 0 pwl(0 {vddd} 1u {vddd} 1.0001u 0)
rpd pds pd 100
vclka clkas 0 pulse(0 {vddd} 7n 100p 100p 15.525n 31.25n)
rclka clkas clka 100
vclkb clkbs 0 pulse(0 {vddd} 22.625n 100p 100p 15.525n 31.25n)
rclkb clkbs clkb 100
vhold hold 0 {vdd}

* LO IDLE
rloa lo_a 0 50
rlob lo_b 0 50

* RF
* 10 mV DC behind a floating 100 ohm source
vrfa rfsp_a rfsn_a 10m
rrfpa rfsp_a rfp_a 50
rrfna rfsn_a rfn_a 50
vrfb rfsp_b rfsn_b 10m
rrfpb rfsp_b rfp_b 50
rrfnb rfsn_b rfn_b 50

xa rfp_a rfn_a lo_a ifp_a ifn_a trim0 trim1 trim2 trim3 hold pd clka ready_a vdda vddd 0 macdor_cells
xb rfp_b rfn_b lo_b ifp_b ifn_b trim0 trim1 trim2 trim3 hold pd clkb ready_b vdda vddd 0 macdor_cells

* IF LOAD
cifpa ifp_a 0 0.5p
cifna ifn_a 0 0.5p
rifa ifp_a ifn_a 20k
cifpb ifp_b 0 0.5p
cifnb ifn_b 0 0.5p
rifb ifp_b ifn_b 20k

.control
save v(ifp_a) v(ifn_a) v(ready_a) v(ifp_b) v(ifn_b) v(ready_b)
tran 0.2n 4u 0 2n
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata wake.txt v(ifp_a) v(ifn_a) v(ready_a) v(ifp_b) v(ifn_b) v(ready_b)
.endc
.end
