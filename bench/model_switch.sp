MACDOR model_switch: conductance of each quad switch against its gate voltage

* REFERENCES
* VCM and VGB come from the bias block at this corner; the quad sits on sources that copy VCM
vsup vdda 0 {vdd}
ven en 0 {vddd}
xbias en ibias vcm vgb vdda 0 bias
ecm cm 0 vcm 0 1

* QUAD ON SOURCES
* One RF node at a time sits 1 mV high, so each IF source carries one switch alone.
* vshift moves the whole channel, for the change of conductance with channel potential.
vshift base cm dc 0
vrfp rfp base dc 0
vrfn rfn base dc 0
vifp ifqp base dc 0
vifn ifqn base dc 0
vgate lop 0 dc 0 ac 1
egate lon 0 lop 0 1
xquad rfp rfn lop lon ifqp ifqn 0 quad

.control
save v(vdda) v(vcm) v(vgb) v(base) v(lop) i(vifp) i(vifn) i(vgate)
op
let vdda_v = v(vdda)
let vcm_v = v(vcm)
let vgb_v = v(vgb)
print vdda_v vcm_v vgb_v

* GATE CAPACITANCE
* Of the two switches under LOP, with the gate at VDDA and at VSS, all terminals at VCM
alter vgate dc = $&vdda_v
ac lin 1 100meg 100meg
let cgate_on = imag(-i(vgate))/(2*pi*1e8)
print cgate_on
alter vgate dc = 0
ac lin 1 100meg 100meg
let cgate_off = imag(-i(vgate))/(2*pi*1e8)
print cgate_off
set wr_singlescale
set wr_vecnames
option numdgt=10

* SWEEPS
* Both gate nets move together; RFP high puts the LOP and LON switches on RFP on vifp and vifn,
* RFN high those on RFN on vifn and vifp. Each sweep is repeated with the channel 20 mV low and high.

alter vshift dc = -20m
alter vrfn dc = 0
alter vrfp dc = 1m
dc vgate 0 1.5 0.01
let vgs = v(lop) - v(base)
let g_lop = i(vifp)/1m
let g_lon = i(vifn)/1m
wrdata switch_rfp_low.txt vgs g_lop g_lon
alter vrfp dc = 0
alter vrfn dc = 1m
dc vgate 0 1.5 0.01
let vgs = v(lop) - v(base)
let g_lop = i(vifn)/1m
let g_lon = i(vifp)/1m
wrdata switch_rfn_low.txt vgs g_lop g_lon

alter vshift dc = 0
alter vrfn dc = 0
alter vrfp dc = 1m
dc vgate 0 1.5 0.01
let vgs = v(lop) - v(base)
let g_lop = i(vifp)/1m
let g_lon = i(vifn)/1m
wrdata switch_rfp_mid.txt vgs g_lop g_lon
alter vrfp dc = 0
alter vrfn dc = 1m
dc vgate 0 1.5 0.01
let vgs = v(lop) - v(base)
let g_lop = i(vifn)/1m
let g_lon = i(vifp)/1m
wrdata switch_rfn_mid.txt vgs g_lop g_lon

alter vshift dc = 20m
alter vrfn dc = 0
alter vrfp dc = 1m
dc vgate 0 1.5 0.01
let vgs = v(lop) - v(base)
let g_lop = i(vifp)/1m
let g_lon = i(vifn)/1m
wrdata switch_rfp_high.txt vgs g_lop g_lon
alter vrfp dc = 0
alter vrfn dc = 1m
dc vgate 0 1.5 0.01
let vgs = v(lop) - v(base)
let g_lop = i(vifn)/1m
let g_lon = i(vifp)/1m
wrdata switch_rfn_high.txt vgs g_lop g_lon
.endc
.end
