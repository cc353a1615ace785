MACDOR powerdown: analog supply current with PD high and the clock running, HOLD low then high
.include ../spice/tia.spice
.include ../spice/core.spice
.include ../spice/seq.spice
.include ../spice/macdor.spice
.include trim_code.sp

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* CONTROL
* HOLD rises at 1 us, halfway through the record, with PD high throughout
vpd pd 0 {vddd}
vclk clks 0 pulse(0 {vddd} 7n 100p 100p 15.525n 31.25n)
rclk clks clk 100
vhold hold 0 pwl(0 0 1u 0 1.0001u {vdd})

* LO AND RF IDLE
rlo lo 0 50
rrf rfp rfn 100

xdut rfp rfn lo ifp ifn trim0 trim1 trim2 trim3 hold pd clk ready vdda vddd 0 macdor

* IF LOAD
cifp ifp 0 0.5p
cifn ifn 0 0.5p
rif ifp ifn 20k

.control
save i(vdda)
tran 0.5n 2u 0 1n
rusage time totiter traniter tranpoints tranaccept tranrej
meas tran ilow avg i(vdda) from=0.5u to=1u
meas tran ihigh avg i(vdda) from=1.5u to=2u
let idd_hold_low_ua = -ilow*1e6
let idd_hold_high_ua = -ihigh*1e6
print idd_hold_low_ua idd_hold_high_ua
.endc
.end
