MACDOR lo_bias: gate return settling, hold levels and power-down leakage
.param vcm=0.28 vgb=0.73 vgb_on=0 en_on=0 hold_on=0
.include trim_code.sp

* SUPPLIES AND CONTROLS
* VGB steps at 10 ns with a 100 ps edge; BIAS_EN and HOLD are static in each run
vdda vdda 0 {vdd}
vgb vgb 0 pwl(0 0 10n 0 10.1n {vgb_on})
vbias_en bias_en 0 {en_on*vddd}
vhold hold 0 {hold_on*vdd}

* LO SOURCE
* Idle, the 50 ohm source still loads the balun input
vlo src 0 0
rlo src lo 50

* DEVICE UNDER TEST
xbalun lo lop lon gbp gbn lom vdda 0 balun
xtrim lom trim0 trim1 trim2 trim3 vdda 0 trim_bank
xbias gbp gbn vgb hold bias_en vdda 0 lo_bias

* QUAD LOAD
* RF and IF nodes at VCM as in operation; VCM is at VSS in power-down
vcm rfc 0 {vcm*en_on}
rrfp rfc rfp 50
rrfn rfc rfn 50
xquad rfp rfn lop lon ifqp ifqn 0 quad
rifp rfc ifqp 1k
rifn rfc ifqn 1k
xcifp ifqp 0 cap_cmim w=36.5u l=36.5u
xcifn ifqn 0 cap_cmim w=36.5u l=36.5u

.control
save v(gbp) v(gbn) i(vdda)

* POWER-DOWN
* Mean VDDA current over the last 50 ns, HOLD low and then high
tran 0.1n 300n
meas tran idd_low avg i(vdda) from=250n to=300n
alterparam hold_on=1
reset
tran 0.1n 300n
meas tran idd_high avg i(vdda) from=250n to=300n
let idd_pd_ua = -1e6*(tran1.idd_low lt idd_high)*tran1.idd_low - 1e6*(tran1.idd_low ge idd_high)*idd_high
print idd_pd_ua

* RETURN SETTLING
* Time from the VGB step to 63 % of its final value on each return
alterparam hold_on=0
alterparam en_on=1
alterparam vgb_on=0.73
reset
tran 0.1n 150n
meas tran tgbp when v(gbp)=0.4614 rise=1
meas tran tgbn when v(gbn)=0.4614 rise=1
let tau_gbp_ns = (tgbp - 10.05n)*1e9
let tau_gbn_ns = (tgbn - 10.05n)*1e9
print tau_gbp_ns tau_gbn_ns

* HOLD
alterparam hold_on=1
reset
tran 0.1n 150n
meas tran gbp_hold_v avg v(gbp) from=100n to=150n
meas tran gbn_hold_v avg v(gbn) from=100n to=150n
print gbp_hold_v gbn_hold_v
.endc
.end
