MACDOR quadrature pair loop: both IF amplifiers' loop gains in HOLD, both rings on one source
.include ../spice/tia.spice
.include ../spice/bias.spice

* SUPPLY AND CONTROLS
vsup vdda 0 {vdd}
ven ens 0 {vddd}
ren ens en 100
vrst rsts 0 {vddd}
rrst rsts rstn 100

* REFERENCES
xbias en ibiasi ibiasq vcm vgb vdda 0 bias_pair

* SOURCE AND BOTH RINGS IN HOLD
vrf rfa rfb dc 0 ac 0
rsp rfa rfp 50
rsn rfb rfn 50
xrbp rfp vcm 0 rhigh w=0.5u l=155u b=0
xrbn rfn vcm 0 rhigh w=0.5u l=155u b=0
vlop lop 0 {vdd}
vlon lon 0 0
xquad_i rfp rfn lop lon ringip ringin 0 quad
xquad_q rfp rfn lop lon ringqp ringqn 0 quad

* I AMPLIFIER
* Probes as in the single macro's loop bench: at the OTA outputs for the differential and output
* common-mode loops, at the injector pins for the input loop, which holds all four TIA inputs
xota_i vgip vgin otaip otain outip outin injp injn vcm ibiasi en rstn vdda 0 ota
vprobeip otaip outip dc 0 ac 0
vprobein otain outin dc 0 ac 0
iprobeip 0 otaip dc 0 ac 0
iprobein 0 otain dc 0 ac 0
vinjp injp ringip dc 0 ac 0
vinjn injn ringin dc 0 ac 0
iinjp 0 injp dc 0 ac 0
iinjn 0 injn dc 0 ac 0
xnet_i ringip ringin vgip vgin outip outin rstn vdda 0 tia_feedback

* Q AMPLIFIER
* The pair's second TIA, its injector pins at VSS as in tia_follower
xota_q vgqp vgqn otaqp otaqn outqp outqn 0 0 vcm ibiasq en rstn vdda 0 ota
vprobeqp otaqp outqp dc 0 ac 0
vprobeqn otaqn outqn dc 0 ac 0
iprobeqp 0 otaqp dc 0 ac 0
iprobeqn 0 otaqn dc 0 ac 0
xnet_q ringqp ringqn vgqp vgqn outqp outqn rstn vdda 0 tia_feedback

* LOADS
clip outip 0 0.5p
clin outin 0 0.5p
rli outip outin 20k
clqp outqp 0 0.5p
clqn outqn 0 0.5p
rlq outqp outqn 20k

.control
save all
op
let vcm_v = v(vcm)
let idd_ma = -1000*i(vsup)
print vcm_v idd_ma

* DIFFERENTIAL LOOPS
alter vprobeip acmag=1
alter vprobein acmag=1
alter @vprobein[acphase]=180
ac dec 20 10k 10g
alter vprobeip acmag=0
alter vprobein acmag=0
alter iprobeip acmag=1
alter iprobein acmag=1
alter @iprobein[acphase]=180
ac dec 20 10k 10g
alter iprobeip acmag=0
alter iprobein acmag=0
alter vprobeqp acmag=1
alter vprobeqn acmag=1
alter @vprobeqn[acphase]=180
ac dec 20 10k 10g
alter vprobeqp acmag=0
alter vprobeqn acmag=0
alter iprobeqp acmag=1
alter iprobeqn acmag=1
alter @iprobeqn[acphase]=180
ac dec 20 10k 10g
let tdmq = -1/(1-1/(2*(ac3.i(vprobeqp)*ac4.v(otaqp)-ac3.v(otaqp)*ac4.i(vprobeqp))+ac3.v(otaqp)+ac4.i(vprobeqp)))
let tdmq_db = db(tdmq)
let tdmq_deg = 180/pi*cph(tdmq)
meas ac dm_q_phase_deg find tdmq_deg when tdmq_db=0
let tdmi = -1/(1-1/(2*(ac1.i(vprobeip)*ac2.v(otaip)-ac1.v(otaip)*ac2.i(vprobeip))+ac1.v(otaip)+ac2.i(vprobeip)))
let tdmi_db = db(tdmi)
let tdmi_deg = 180/pi*cph(tdmi)
meas ac dm_i_phase_deg find tdmi_deg when tdmi_db=0
let pm_dm_i_deg = 180 + dm_i_phase_deg
let pm_dm_q_deg = 180 + dm_q_phase_deg
let margins = vector(2)
let margins[0] = pm_dm_i_deg
let margins[1] = pm_dm_q_deg
let pm_dm_deg = vecmin(margins)
print pm_dm_i_deg pm_dm_q_deg pm_dm_deg

* COMMON-MODE LOOPS
alter iprobeqp acmag=0
alter iprobeqn acmag=0
alter @iprobein[acphase]=0
alter @iprobeqn[acphase]=0
alter @vprobein[acphase]=0
alter @vprobeqn[acphase]=0
alter vprobeip acmag=1
alter vprobein acmag=1
ac dec 20 10k 10g
alter vprobeip acmag=0
alter vprobein acmag=0
alter iprobeip acmag=1
alter iprobein acmag=1
ac dec 20 10k 10g
alter iprobeip acmag=0
alter iprobein acmag=0
alter vprobeqp acmag=1
alter vprobeqn acmag=1
ac dec 20 10k 10g
alter vprobeqp acmag=0
alter vprobeqn acmag=0
alter iprobeqp acmag=1
alter iprobeqn acmag=1
ac dec 20 10k 10g
alter iprobeqp acmag=0
alter iprobeqn acmag=0
alter vinjp acmag=1
alter vinjn acmag=1
ac dec 20 10k 10g
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
ac dec 20 10k 10g
let tcoi = -1/(1-1/(2*(ac5.i(vprobeip)*ac6.v(otaip)-ac5.v(otaip)*ac6.i(vprobeip))+ac5.v(otaip)+ac6.i(vprobeip)))
let tcoq = -1/(1-1/(2*(ac7.i(vprobeqp)*ac8.v(otaqp)-ac7.v(otaqp)*ac8.i(vprobeqp))+ac7.v(otaqp)+ac8.i(vprobeqp)))
let tci = -1/(1-1/(2*(ac9.i(vinjp)*ac10.v(injp)-ac9.v(injp)*ac10.i(vinjp))+ac9.v(injp)+ac10.i(vinjp)))
let tcoi_db = db(tcoi)
let tcoi_deg = 180/pi*cph(tcoi)
let tcoq_db = db(tcoq)
let tcoq_deg = 180/pi*cph(tcoq)
let tci_db = db(tci)
let tci_deg = 180/pi*cph(tci)
meas ac cm_out_i_phase_deg find tcoi_deg when tcoi_db=0
meas ac cm_out_q_phase_deg find tcoq_deg when tcoq_db=0
meas ac cm_in_phase_deg find tci_deg when tci_db=0
let pm_cm_out_i_deg = 180 + cm_out_i_phase_deg
let pm_cm_out_q_deg = 180 + cm_out_q_phase_deg
let pm_cm_in_deg = 180 + cm_in_phase_deg
let margins = vector(3)
let margins[0] = pm_cm_out_i_deg
let margins[1] = pm_cm_out_q_deg
let margins[2] = pm_cm_in_deg
let pm_cm_deg = vecmin(margins)
print pm_cm_out_i_deg pm_cm_out_q_deg pm_cm_in_deg pm_cm_deg
.endc
.end
