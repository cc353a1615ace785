MACDOR powerdown: analog supply current with PD high and the clock running, HOLD low and high
.include ../spice/tia.spice
.include ../spice/core.spice
.include $ROOT/build/seq/macdor_seq_cells.spice
.include ../spice/seq.spice
.include ../spice/macdor.spice
.include trim_code.sp

* SUPPLIES
* Each copy has its own analog supply, so the two currents are read apart
vddalow vddalow 0 {vdd}
vddahigh vddahigh 0 {vdd}
vddd vddd 0 {vddd}

* CONTROL
vpd pd 0 {vddd}
vclk clks 0 pulse(0 {vddd} 7n 100p 100p 15.525n 31.25n)
rclk clks clk 100
vholdlow holdlow 0 0
vholdhigh holdhigh 0 {vdd}

* LO AND RF IDLE
rlolow lo_l 0 50
rlohigh lo_h 0 50
rrflow rfp_l rfn_l 100
rrfhigh rfp_h rfn_h 100

xlow rfp_l rfn_l lo_l ifp_l ifn_l trim0 trim1 trim2 trim3 holdlow pd clk ready_l vddalow vddd 0 macdor_cells
xhigh rfp_h rfn_h lo_h ifp_h ifn_h trim0 trim1 trim2 trim3 holdhigh pd clk ready_h vddahigh vddd 0 macdor_cells

* IF LOAD
cifpl ifp_l 0 0.5p
cifnl ifn_l 0 0.5p
rifl ifp_l ifn_l 20k
cifph ifp_h 0 0.5p
cifnh ifn_h 0 0.5p
rifh ifp_h ifn_h 20k

.control
save i(vddalow) i(vddahigh)
tran 0.5n 1u 0 1n
meas tran ilow avg i(vddalow) from=0.5u to=1u
meas tran ihigh avg i(vddahigh) from=0.5u to=1u
let idd_hold_low_ua = -ilow*1e6
let idd_hold_high_ua = -ihigh*1e6
print idd_hold_low_ua idd_hold_high_ua
.endc
.end
