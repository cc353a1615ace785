MACDOR isolation: LO at the ring's gates against LO at its IF nodes, RF idle
.include ../spice/tia.spice
.include ../spice/core.spice
.include trim_code.sp

* SUPPLIES AND ENABLES
vdda vdda 0 {vdd}
ven bias_en 0 {vddd}
vrstn if_rst_n 0 {vddd}
vhold hold 0 0

* LO
vlo los 0 sin(0 0.6325 5.8g)
rlo los lo 50

* RF IDLE
rrfp rfp rfc 50
rrfn rfn rfc 50
crf rfc 0 1p

xcore rfp rfn lo ifp ifn trim0 trim1 trim2 trim3 hold bias_en if_rst_n vdda 0 core

* IF LOAD
cifp ifp 0 0.5p
cifn ifn 0 0.5p
rif ifp ifn 20k

.control
save v(xcore.lop) v(xcore.lon) v(xcore.ifqp) v(xcore.ifqn) v(xcore.lom)
tran 2p 30n 0 2p
let lop = v(xcore.lop)
let lon = v(xcore.lon)
let ifqp = v(xcore.ifqp)
let ifqn = v(xcore.ifqn)
let lom = v(xcore.lom)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata isolation.txt lop lon ifqp ifqn lom
.endc
.end
