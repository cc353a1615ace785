MACDOR LO network choice: quadrature coupler against an LC phase-shift pair, both LO chains as load
.include ../spice/quadrature.spice
.include trim_code.sp

* LC PHASE-SHIFT PAIR
* Series C to the I balun leads by 45 degrees, series L and C to the Q balun lag by 45 degrees.
* Both branches carry capacitive reactances of nearly the same size, so a cap corner moves the two
* phases together and their difference holds to first order. The two branches in parallel are close to 50 ohm.
.subckt quadrature_lc LO LOI LOQ LOT VSS
xci LO LOI cap_cmim w=19u l=19u
l1 LO a1 3.096n
r1 a1 b1 11.28
xcq b1 LOQ cap_cmim w=17u l=17u
xcs LOQ LOT cap_cmim w=13.9u l=13.9u
xrlot LOT VSS VSS rppd w=0.5u l=124u b=0
.ends quadrature_lc

* TOPOLOGY
* 1 is the quadrature coupler, 2 the LC pair
.param topology=1
.param network={topology}

* I/Q TRIM CODE
.param iqtrim_code=8
viqtrim3 iqtrim3 0 {vdd*floor(iqtrim_code/8)}
viqtrim2 iqtrim2 0 {vdd*(floor(iqtrim_code/4)-2*floor(iqtrim_code/8))}
viqtrim1 iqtrim1 0 {vdd*(floor(iqtrim_code/2)-2*floor(iqtrim_code/4))}
viqtrim0 iqtrim0 0 {vdd*(iqtrim_code-2*floor(iqtrim_code/2))}

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vbias_en bias_en 0 {vddd}
vhold hold 0 0

* BIAS
xref bias_en ibias vcm vgb vdda 0 bias
xibias ibias ibias vdda vdda sg13_lv_pmos w=5u l=0.4u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.4u

* LO SOURCE
* +3 dBm plus the network's loss available from 50 ohm
.param pin_dbm=3.6
.param lo_peak={sqrt(0.4*pow(10, pin_dbm/10))}
.csparam lo_peak={lo_peak}
vlo src 0 dc 0 ac 1 sin(0 {lo_peak} 5.8g)
rlo src lo 50

* NETWORK UNDER TEST
.if (network == 2)
xnetwork lo loi loq lot 0 quadrature_lc
.else
xnetwork lo loi loq lot 0 quadrature
.endif
xiqtrim lot iqtrim0 iqtrim1 iqtrim2 iqtrim3 vdda 0 trim_bank
cwloi loi 0 10f
cwloq loq 0 10f

* I CHAIN
vsense_i loi bali 0
xbalun_i bali lopi loni gbpi gbni lomi vdda 0 balun
xtrim_i lomi trim0 trim1 trim2 trim3 vdda 0 trim_bank
xlobias_i gbpi gbni vgb hold bias_en vdda 0 lo_bias

* Q CHAIN
vsense_q loq balq 0
xbalun_q balq lopq lonq gbpq gbnq lomq vdda 0 balun
xtrim_q lomq trim0 trim1 trim2 trim3 vdda 0 trim_bank
xlobias_q gbpq gbnq vgb hold bias_en vdda 0 lo_bias

* QUAD LOADS
* Both rings on the RF halves of one 100 ohm source; each IF node sees the TIA input as 2 pF to VSS
cwlopi lopi 0 8f
cwloni loni 0 8f
cwlopq lopq 0 8f
cwlonq lonq 0 8f
rrfp vcm rfp 50
rrfn vcm rfn 50
xquad_i rfp rfn lopi loni ifip ifin 0 quad
xquad_q rfp rfn lopq lonq ifqp ifqn 0 quad
rifip vcm ifip 1k
rifin vcm ifin 1k
rifqp vcm ifqp 1k
rifqn vcm ifqn 1k
xcifip ifip 0 cap_cmim w=36.5u l=36.5u
xcifin ifin 0 cap_cmim w=36.5u l=36.5u
xcifqp ifqp 0 cap_cmim w=36.5u l=36.5u
xcifqn ifqn 0 cap_cmim w=36.5u l=36.5u

.control
save v(lo)
* S11 from the node voltage behind the 50 ohm source
ac lin 3 5.45g 6.15g
let s11 = db(2*v(lo) - 1)
let s11_lo_db = s11[0]
let s11_mid_db = s11[1]
let s11_hi_db = s11[2]
print s11_lo_db s11_mid_db s11_hi_db

* FUNDAMENTALS
* Last 10 whole periods after 6 ns of settling, one point per 1/100 period
save bali balq i(vsense_i) i(vsense_q) lopi loni lopq lonq
tran 1.7241379p 7.8n 6.0758621n
linearize bali balq i(vsense_i) i(vsense_q) lopi loni lopq lonq
let last = length(time) - 2
let angle = 2*pi*5.8g*time[0,last]
let cw = 2*cos(angle)
let sw = 2*sin(angle)
let vi = mean(v(bali)[0,last]*cw) - j(mean(v(bali)[0,last]*sw))
let vq = mean(v(balq)[0,last]*cw) - j(mean(v(balq)[0,last]*sw))
let ii = mean(i(vsense_i)[0,last]*cw) - j(mean(i(vsense_i)[0,last]*sw))
let iq = mean(i(vsense_q)[0,last]*cw) - j(mean(i(vsense_q)[0,last]*sw))
let gpi = mean(v(lopi)[0,last]*cw) - j(mean(v(lopi)[0,last]*sw))
let gni = mean(v(loni)[0,last]*cw) - j(mean(v(loni)[0,last]*sw))
let gpq = mean(v(lopq)[0,last]*cw) - j(mean(v(lopq)[0,last]*sw))
let gnq = mean(v(lonq)[0,last]*cw) - j(mean(v(lonq)[0,last]*sw))

* FIGURES
let vlopi_v = mag(gpi)
let vloni_v = mag(gni)
let vlopq_v = mag(gpq)
let vlonq_v = mag(gnq)
let vgate_min_v = vlopi_v
if vloni_v < vgate_min_v
  let vgate_min_v = vloni_v
end
if vlopq_v < vgate_min_v
  let vgate_min_v = vlopq_v
end
if vlonq_v < vgate_min_v
  let vgate_min_v = vlonq_v
end
* The phase of the ratio lies in -180 to 180 degrees before the 90 is taken off, since I leads Q
let iq_phase_err_deg = 180/pi*ph((gpi - gni)/(gpq - gnq)) - 90
let iq_amp_imb_db = db(mag(gpi - gni)/mag(gpq - gnq))
let p_balun_i = 0.5*(real(vi)*real(ii) + imag(vi)*imag(ii))
let p_balun_q = 0.5*(real(vq)*real(iq) + imag(vq)*imag(iq))
let loss_db = 10*log10(lo_peak*lo_peak/400/(p_balun_i + p_balun_q))
let p_balun_i_dbm = 10*log10(p_balun_i/1m)
let p_balun_q_dbm = 10*log10(p_balun_q/1m)
print vlopi_v vloni_v vlopq_v vlonq_v vgate_min_v
print iq_phase_err_deg iq_amp_imb_db loss_db p_balun_i_dbm p_balun_q_dbm

* TRIM ENDS
* Same run, so the same mismatch sample, at codes 0 and 15.
* Only the phase is taken here, with 4 ns of settling and 1/50 period steps to save time.
* These read 0.1 to 0.2 degree smaller in size than the 1/100 period steps of bench/quadrature.sp.
alterparam iqtrim_code=0
reset
tran 3.4482759p 5.7241379n 4n
linearize lopi loni lopq lonq
let last = length(time) - 2
let angle = 2*pi*5.8g*time[0,last]
let cw = 2*cos(angle)
let sw = 2*sin(angle)
let di = mean((v(lopi)[0,last] - v(loni)[0,last])*cw) - j(mean((v(lopi)[0,last] - v(loni)[0,last])*sw))
let dq = mean((v(lopq)[0,last] - v(lonq)[0,last])*cw) - j(mean((v(lopq)[0,last] - v(lonq)[0,last])*sw))
let iq_phase_err_code0_deg = 180/pi*ph(di/dq) - 90
print iq_phase_err_code0_deg
set phase_code0 = $&iq_phase_err_code0_deg

alterparam iqtrim_code=15
reset
tran 3.4482759p 5.7241379n 4n
linearize lopi loni lopq lonq
let last = length(time) - 2
let angle = 2*pi*5.8g*time[0,last]
let cw = 2*cos(angle)
let sw = 2*sin(angle)
let di = mean((v(lopi)[0,last] - v(loni)[0,last])*cw) - j(mean((v(lopi)[0,last] - v(loni)[0,last])*sw))
let dq = mean((v(lopq)[0,last] - v(lonq)[0,last])*cw) - j(mean((v(lopq)[0,last] - v(lonq)[0,last])*sw))
let iq_phase_err_code15_deg = 180/pi*ph(di/dq) - 90
print iq_phase_err_code15_deg
let iq_trim_range_deg = $phase_code0 - iq_phase_err_code15_deg
print iq_trim_range_deg
.endc
.end
