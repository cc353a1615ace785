MACDOR balun: match, gate drive and balance with the quad as load
.param vcm=0.28 vgb=0.73
.include trim_code.sp

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vgb vgb 0 {vgb}
vbias_en bias_en 0 {vddd}
vhold hold 0 0

* LO SOURCE
* 0 dBm available from 50 ohm
vlo src 0 dc 0 ac 1 sin(0 0.632 5.8g)
rlo src lo 50

* DEVICE UNDER TEST
xbalun lo lop lon gbp gbn lom vdda 0 balun
xtrim lom trim0 trim1 trim2 trim3 vdda 0 trim_bank
xbias gbp gbn vgb hold bias_en vdda 0 lo_bias

* QUAD LOAD
* RF halves of the 100 ohm source; each IF node sees the TIA input as 2 pF to VSS with its DC path to VCM
vcm rfc 0 {vcm}
rrfp rfc rfp 50
rrfn rfc rfn 50
xquad rfp rfn lop lon ifqp ifqn 0 quad
rifp rfc ifqp 1k
rifn rfc ifqn 1k
xcifp ifqp 0 cap_cmim w=36.5u l=36.5u
xcifn ifqn 0 cap_cmim w=36.5u l=36.5u

.control
save v(lo) v(lop) v(lon) v(lom)
op
let lom_v = v(lom)
print lom_v

* S11 from the node voltage behind the 50 ohm source
ac lin 3 5.45g 6.15g
let s11 = db(2*v(lo) - 1)
let s11_lo_db = s11[0]
let s11_mid_db = s11[1]
let s11_hi_db = s11[2]
print s11_lo_db s11_mid_db s11_hi_db

* Gate fundamentals over the last 10 whole periods, after 6 ns of settling
tran 1.7241379p 7.8n 6n
let lop = v(lop)
let lon = v(lon)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata balun.txt lop lon
.endc
.end
