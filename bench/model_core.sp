MACDOR model_core: conversion gain of the core with its enables high from the start
.include ../spice/tia.spice
.include ../spice/core.spice
.include trim_code.sp

* STEP CONTROL
* As in the macro bench, whose gain at reltol 1e-3 and a 4 ps ceiling agrees with 1e-4 within 0.1 dB
.option reltol=1e-3

* SUPPLIES AND ENABLES
vdda vdda 0 {vdd}
ven bias_en 0 {vddd}
vrstn if_rst_n 0 {vddd}
vhold hold 0 0

* LO AND RF
* Both run from the start; the gain is taken over one whole IF period from 40 ns
vlo los 0 sin(0 0.6325 5.8g)
rlo los lo 50
vrf rfsp rfsn sin(0 8.944m 5.81g)
rrfp rfsp rfp 50
rrfn rfsn rfn 50

xcore rfp rfn lo ifp ifn trim0 trim1 trim2 trim3 hold bias_en if_rst_n vdda 0 core

* IF LOAD
cifp ifp 0 0.5p
cifn ifn 0 0.5p
rif ifp ifn 20k

.control
save v(rfp) v(rfn) v(ifp) v(ifn)
tran 1n 140n 39n 4p
rusage time tranpoints tranaccept tranrej
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata core.txt v(rfp) v(rfn) v(ifp) v(ifn)
.endc
.end
