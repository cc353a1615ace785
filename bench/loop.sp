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

* SOURCE AND RING IN HOLD
vrf rfa rfb dc 0 ac 0
rsp rfa rfp 50
rsn rfb rfn 50
xrbp rfp vcm 0 rhigh w=0.5u l=155u b=0
xrbn rfn vcm 0 rhigh w=0.5u l=155u b=0
vlop lop 0 {vdd}
vlon lon 0 0
xquad rfp rfn lop lon ifqp ifqn 0 quad

* AMPLIFIER AND FEEDBACK
* The output probe sits between the OTA outputs and the feedback network, with the CMFB sense pins on
* the network's side, so it breaks the differential loop and the output common-mode loop. The input probe
* sits between the input loop's injector pins and the IF nodes
xota vgp vgn otap otan outp outn injp injn vcm ibias en rstn vdda 0 ota
vprobep otap outp dc 0 ac 0
vproben otan outn dc 0 ac 0
iprobep 0 otap dc 0 ac 0
iproben 0 otan dc 0 ac 0
vinjp injp ifqp dc 0 ac 0
vinjn injn ifqn dc 0 ac 0
iinjp 0 injp dc 0 ac 0
iinjn 0 injn dc 0 ac 0
xnet ifqp ifqn vgp vgn outp outn rstn vdda 0 tia_feedback

* LOAD
clp outp 0 0.5p
cln outn 0 0.5p
rl outp outn 20k

.control
* Every node is kept, because the triode margin needs the voltage at each gate of the OTA
save all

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
let aol_db = db((ac1.v(otap)-ac1.v(otan))/(ac1.v(vgp)-ac1.v(vgn)))
meas ac aol_low_db find aol_db at=10k
meas ac aol_10meg_db find aol_db at=10meg
let dc_gain_db = aol_low_db
let gbw_mhz = 10*10^(aol_10meg_db/20)
print dc_gain_db gbw_mhz

* COMMON-MODE LOOPS
* The same probes driven in phase give each common-mode return ratio, the other loop closed
alter iprobep acmag=0
alter iproben acmag=0
alter @iproben[acphase]=0
alter vprobep acmag=1
alter vproben acmag=1
alter @vproben[acphase]=0
ac dec 20 10k 10g
alter vprobep acmag=0
alter vproben acmag=0
alter iprobep acmag=1
alter iproben acmag=1
ac dec 20 10k 10g
let tco = -1/(1-1/(2*(ac3.i(vprobep)*ac4.v(otap)-ac3.v(otap)*ac4.i(vprobep))+ac3.v(otap)+ac4.i(vprobep)))
let tco_db = db(tco)
let tco_deg = 180/pi*cph(tco)
meas ac cm_out_unity_hz when tco_db=0
meas ac cm_out_phase_deg find tco_deg when tco_db=0
let pm_cm_out_deg = 180 + cm_out_phase_deg

alter iprobep acmag=0
alter iproben acmag=0
alter vinjp acmag=1
alter vinjn acmag=1
ac dec 20 10k 10g
alter vinjp acmag=0
alter vinjn acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
ac dec 20 10k 10g
let tci = -1/(1-1/(2*(ac5.i(vinjp)*ac6.v(injp)-ac5.v(injp)*ac6.i(vinjp))+ac5.v(injp)+ac6.i(vinjp)))
let tci_db = db(tci)
let tci_deg = 180/pi*cph(tci)
meas ac cm_in_unity_hz when tci_db=0
meas ac cm_in_phase_deg find tci_deg when tci_db=0
let pm_cm_in_deg = 180 + cm_in_phase_deg
let pm_cm_out_deg = ac4.pm_cm_out_deg
let margins = vector(2)
let margins[0] = pm_cm_out_deg
let margins[1] = pm_cm_in_deg
let pm_cm_deg = vecmin(margins)
print pm_cm_out_deg pm_cm_in_deg pm_cm_deg

* CLOSED LOOP
* Gain from the source voltage to the differential output with the ring held, and its -3 dB frequency
alter iinjp acmag=0
alter iinjn acmag=0
alter vrf acmag=1
ac dec 20 10k 10g
let hold_db = db(v(outp)-v(outn))
meas ac hold_gain_db find hold_db at=10k
meas ac f3db_hz when hold_db='hold_gain_db-3' fall=1
let f3db_mhz = f3db_hz/1e6
print f3db_mhz
.endc
.end
