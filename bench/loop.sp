MACDOR loop: IF amplifier loop gain and operating point in HOLD
.include ../spice/tia.spice

* SUPPLY AND CONTROLS
vsup vdda 0 {vdd}
ven ens 0 {vddd}
ren ens en 100
vrst rsts 0 {vddd}
rrst rsts rstn 100

* REFERENCES
xbias en ibias vcm vgb vdda 0 bias
vcminj vcm vcmota dc 0 ac 0

* SOURCE AND RING IN HOLD
vrf rfa rfb dc 0 ac 0
rsp rfa rfp 50
rsn rfb rfn 50
xrbp rfp vcm 0 rppd w=0.5u l=95u b=0
xrbn rfn vcm 0 rppd w=0.5u l=95u b=0
vlop lop 0 {vdd}
vlon lon 0 0
xquad rfp rfn lop lon ifqp ifqn 0 quad

* AMPLIFIER AND FEEDBACK
* The probe sits between the OTA outputs and the feedback network
xota ifqp ifqn otap otan vcmota ibias en vdda 0 ota
vprobep otap outp dc 0 ac 0
vproben otan outn dc 0 ac 0
iprobep 0 otap dc 0 ac 0
iproben 0 otan dc 0 ac 0
xnet ifqp ifqn outp outn rstn vdda 0 tia_feedback

* LOAD
clp outp 0 0.5p
cln outn 0 0.5p
rl outp outn 20k

.control
* Every node is kept, because the triode margin needs the voltage at each gate of the OTA
save all
save vdda vcm vcmota otap otan outp outn ifqp ifqn vsup#branch vprobep#branch
save xota.sense xota.tail xota.stagep xota.stagen xota.cmfb_tail1 xota.cmfb_tail2 xota.cmfb_gate xota.dump

* OPERATING POINT
op
let vcm_v = v(vcm)
let ocm_v = (v(otap) + v(otan))/2
let idd_ma = -1000*i(vsup)
print vcm_v ocm_v idd_ma

* TRIODE MARGIN
* Extracted devices are renumbered, so the post script finds the OTA's devices by their terminals in the
* run's netlist and takes vds and vdss from these records. Altshow gives each device under its whole name,
* where the default table cuts names to 21 characters
set altshow
show all : vds vdss sdint > oppoint.txt
print all > nodes.txt

* DIFFERENTIAL LOOP
* Tian probe driven antisymmetrically, so the half-circuit quantities give the DM return ratio
alter vprobep acmag=1
alter vproben acmag=1
alter @vproben[acphase]=180
ac dec 20 10k 10g
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
alter @iproben[acphase]=180
ac dec 20 10k 10g
let tdm = -1/(1-1/(2*(ac1.i(vprobep)*ac2.v(otap)-ac1.v(otap)*ac2.i(vprobep))+ac1.v(otap)+ac2.i(vprobep)))
let tdm_db = db(tdm)
let tdm_deg = 180/pi*cph(tdm)
meas ac dm_unity_hz when tdm_db=0
meas ac dm_phase_deg find tdm_deg when tdm_db=0
let pm_dm_deg = 180 + dm_phase_deg
print pm_dm_deg

* OPEN-LOOP GAIN
* Taken inside the loop, so the OTA carries the feedback network as its load. GBW is |A| times 10 MHz
let aol_db = db((ac1.v(otap)-ac1.v(otan))/(ac1.v(ifqp)-ac1.v(ifqn)))
meas ac aol_low_db find aol_db at=10k
meas ac aol_10meg_db find aol_db at=10meg
let dc_gain_db = aol_low_db
let gbw_mhz = 10*10^(aol_10meg_db/20)
print dc_gain_db gbw_mhz

* COMMON-MODE LOOP
* The CMFB loop closes inside the OTA, out of the probe's reach. Its gain T follows from the
* response of the sense node to VCM, H = T/(1+T), because the error amplifier compares the two
alter iprobep acmag=0
alter iproben acmag=0
alter vcminj acmag=1
ac dec 20 10k 10g
let hcm = v(xota.sense)/v(vcmota)
let tcm = hcm/(1-hcm)
let tcm_db = db(tcm)
let tcm_deg = 180/pi*cph(tcm)
meas ac cm_unity_hz when tcm_db=0
meas ac cm_phase_deg find tcm_deg when tcm_db=0
let pm_cm_deg = 180 + cm_phase_deg
print pm_cm_deg

* CLOSED LOOP
* Gain from the source voltage to the differential output with the ring held, and its -3 dB frequency
alter vcminj acmag=0
alter vrf acmag=1
ac dec 20 10k 10g
let hold_db = db(v(outp)-v(outn))
meas ac hold_gain_db find hold_db at=10k
meas ac f3db_hz when hold_db='hold_gain_db-3' fall=1
let f3db_mhz = f3db_hz/1e6
print f3db_mhz
.endc
.end
