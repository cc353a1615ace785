MACDOR sequencer: d_cosim wake-up from power-down
.include ../spice/seq.spice

* SUPPLIES
vddd vddd 0 {vddd}

* PD AND CLOCK
vpd pd_src 0 pwl(0 {vddd} 200n {vddd} 200.1n 0)
rpd pd_src pd 50
vclk clk_src 0 pulse(0 {vddd} 10n 100p 100p 15.525n 31.25n)
rclk clk_src clk 50

xseq pd clk bias_en if_rst_n ready vddd 0 seq

* LOADS
cbias bias_en 0 5f
crstn if_rst_n 0 5f
cready ready 0 5f

.control
save v(bias_en) v(if_rst_n) v(ready) v(vddd)
tran 0.1n 1.3u
let vhalf = v(vddd)[0]/2
meas tran t_bias when v(bias_en)=vhalf rise=1
meas tran t_rstn when v(if_rst_n)=vhalf rise=1
meas tran t_ready when v(ready)=vhalf rise=1
* Sum of the outputs while PD is high, which must stay at VSS
let outputs = v(bias_en) + v(if_rst_n) + v(ready)
meas tran pd_out_max max outputs from=20n to=195n
let pd_out_mv = pd_out_max/1m
let bias_en_ns = (t_bias - 200n)/1n
let rstn_ns = (t_rstn - 200n)/1n
let ready_ns = (t_ready - 200n)/1n
print pd_out_mv bias_en_ns rstn_ns ready_ns
.endc
.end
