MACDOR balun: match, gate drive and balance with the quad as load
.include trim_code.sp
.include lo_path.sp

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
save v(lo) v(lop) v(lon) v(lom) v(vcm)
tran 1.7241379p 7.8n
let lop = v(lop)
let lon = v(lon)

* GATE STRESS
* Peak gate-to-channel voltage of the switches from the LO's start, the channel at VCM
let stress = lop - v(vcm)
let stress_n = lon - v(vcm)
let gate_peak_v = vecmax(stress)
if vecmax(stress_n) > gate_peak_v
  let gate_peak_v = vecmax(stress_n)
end
print gate_peak_v
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata balun.txt lop lon
.endc
.end
