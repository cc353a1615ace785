MACDOR model_balun: gate drive of the quad at the chosen trim code, with the real bias
.include trim_code.sp

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
ven bias_en 0 {vddd}
vhold hold 0 0
xbias bias_en ibias vcm vgb vdda 0 bias

* LO SOURCE
* 0 dBm available from 50 ohm
vlo src 0 sin(0 0.632 5.8g)
rlo src lo 50

* LO PATH
xbalun lo lop lon gbp gbn lom vdda 0 balun
xtrim lom trim0 trim1 trim2 trim3 vdda 0 trim_bank
xlobias gbp gbn vgb hold bias_en vdda 0 lo_bias

* QUAD LOAD
* The core's wire load on each gate net, which takes about 5 % off the swing; the RF pins see the
* floating 100 ohm source and their bias to VCM, each IF node the TIA input as 2 pF with its DC path
cwlop lop 0 8f
cwlon lon 0 8f
rrf rfp rfn 100
xrrfp rfp vcm 0 rhigh w=0.5u l=155u b=0
xrrfn rfn vcm 0 rhigh w=0.5u l=155u b=0
xquad rfp rfn lop lon ifqp ifqn 0 quad
rifp vcm ifqp 1k
rifn vcm ifqn 1k
xcifp ifqp 0 cap_cmim w=36.5u l=36.5u
xcifn ifqn 0 cap_cmim w=36.5u l=36.5u

.control
save v(lop) v(lon) v(vcm) v(vgb)
* Ten whole LO periods after 6 ns of settling
tran 1.7241379p 7.8n 6n
let lop = v(lop)
let lon = v(lon)
let vcm = v(vcm)
let vgb = v(vgb)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata balun.txt lop lon vcm vgb
.endc
.end
