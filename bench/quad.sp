MACDOR quad: on-resistance and LO gate load
.param vcm=0.28 vgb=0.73

* RON
* M1 alone: LOP at VDDA, LON at VSS, RFP at VCM, 1 mV across the switch
vgp lop 0 {vdd}
vgn lon 0 0
vrfp rfp 0 {vcm}
vrfn rfn 0 {vcm}
vifp ifqp 0 {vcm+1m}
vifn ifqn 0 {vcm}
xron rfp rfn lop lon ifqp ifqn 0 quad

* GATE LOAD
* Both gate nets at VGB, RF and IF nodes at VCM; AC on the LOP side alone
vbp glp 0 {vgb} ac 1
vbn gln 0 {vgb}
va ra 0 {vcm}
vb rb 0 {vcm}
vc ia 0 {vcm}
vd ib 0 {vcm}
xload ra rb glp gln ia ib 0 quad

.control
op
let ron = 1m/(-i(vifp))
print ron
ac lin 1 5.8g 5.8g
let yin = -i(vbp)
let cgate = imag(yin)/(2*pi*5.8e9)
let gload = real(yin)
print cgate gload
.endc
.end
