MACDOR lo_bias: HOLD cost with the real bias, gate return settling and power-down leakage
.param en_on=0 hold_on=0 rlink=1m rstep=1t vgb_step=0.73
.include trim_code.sp

* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vbias_en bias_en 0 {en_on*vddd}
vhold hold 0 {hold_on*vdd}

* BIAS
xref bias_en ibias vcm vgb vdda 0 bias
xibias ibias ibias vdda vdda sg13_lv_pmos w=5u l=0.4u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.4u

* VGB FEED
* The returns take VGB from the bias block, or for the settling run a 100 ps step at 10 ns
rlink vgb vgbx {rlink}
vstep stepsrc 0 pwl(0 0 10n 0 10.1n {vgb_step})
rstep stepsrc vgbx {rstep}

* LO SOURCE
* Idle, the 50 ohm source still loads the balun input
vlo src 0 0
rlo src lo 50

* DEVICE UNDER TEST
xbalun lo lop lon gbp gbn lom vdda 0 balun
xtrim lom trim0 trim1 trim2 trim3 vdda 0 trim_bank
xdut gbp gbn vgbx hold bias_en vdda 0 lo_bias

* QUAD LOAD
* RF and IF nodes at VCM through the source and TIA input resistances
rrfp vcm rfp 50
rrfn vcm rfn 50
xquad rfp rfn lop lon ifqp ifqn 0 quad
rifp vcm ifqp 1k
rifn vcm ifqn 1k
xcifp ifqp 0 cap_cmim w=36.5u l=36.5u
xcifn ifqn 0 cap_cmim w=36.5u l=36.5u

.control
save v(gbp) v(gbn) v(vgb) i(vdda)

* POWER-DOWN
* Mean VDDA current over the last 100 ns, HOLD low and then high
tran 0.5n 400n
meas tran idd_low avg i(vdda) from=300n to=400n
alterparam hold_on=1
reset
tran 0.5n 400n
meas tran idd_high avg i(vdda) from=300n to=400n
let idd_pd_low_ua = -1e6*tran1.idd_low
let idd_pd_high_ua = -1e6*idd_high
print idd_pd_low_ua idd_pd_high_ua

* HOLD COST
* Active with HOLD low and then high, each run from its own operating point with HOLD already set
alterparam hold_on=0
alterparam en_on=1
reset
tran 0.5n 1u
meas tran idd_active avg i(vdda) from=0.8u to=1u
meas tran vgb_active avg v(vgb) from=0.8u to=1u
alterparam hold_on=1
reset
tran 0.5n 1u
meas tran idd_hold avg i(vdda) from=0.8u to=1u
meas tran vgb_hold avg v(vgb) from=0.8u to=1u
meas tran gbp_hold_v avg v(gbp) from=0.8u to=1u
meas tran gbn_hold_v avg v(gbn) from=0.8u to=1u
let hold_idd_ua = 1e6*abs(tran3.idd_active - idd_hold)
let hold_vgb_mv = 1e3*abs(tran3.vgb_active - vgb_hold)
let vgb_v = tran3.vgb_active
print hold_idd_ua hold_vgb_mv vgb_v gbp_hold_v gbn_hold_v

* RETURN SETTLING
* Time from a 0.73 V step of VGB to 63 % of it on each return
alterparam hold_on=0
alterparam rlink=1t
alterparam rstep=1m
reset
tran 0.1n 150n
meas tran tgbp when v(gbp)=0.4599 rise=1
meas tran tgbn when v(gbn)=0.4599 rise=1
let tau_gbp_ns = (tgbp - 10.05n)*1e9
let tau_gbn_ns = (tgbn - 10.05n)*1e9
print tau_gbp_ns tau_gbn_ns
.endc
.end
