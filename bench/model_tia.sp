MACDOR model_tia: input impedance and transimpedance of the IF amplifier on each side
.include ../spice/tia.spice

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
ven en 0 {vddd}
vrst rstn 0 {vddd}
xbias en ibias vcm vgb vdda 0 bias

* AMPLIFIER
* The RF pins' bias resistors reach the inputs through the ring and set the DC level there as in the core
xrrfp ifqp vcm 0 rhigh w=0.5u l=155u b=0
xrrfn ifqn vcm 0 rhigh w=0.5u l=155u b=0
iinjp 0 ifqp dc 0 ac 1
iinjn 0 ifqn dc 0 ac 0
xtia ifqp ifqn outp outn vcm ibias en rstn vdda 0 tia

* LOAD
clp outp 0 0.5p
cln outn 0 0.5p
rl outp outn 20k

.control
save v(ifqp) v(ifqn) v(outp) v(outn) v(vcm)
op
let vcm_v = v(vcm)
let vin_v = (v(ifqp) + v(ifqn))/2
let vout_v = (v(outp) + v(outn))/2
print vcm_v vin_v vout_v
set wr_singlescale
set wr_vecnames
option numdgt=10

* FREQUENCY GRIDS
* Each grid is an offset plus every multiple of the LO up to the ninth, above and below it;
* 1 kHz stands in for DC. A unit AC current goes into one input at a time.

alter iinjp acmag = 1
alter iinjn acmag = 0
ac lin 10 1000 5.2200001e+10
wrdata tia_p_dc_above.txt v(ifqp) v(ifqn) v(outp,outn)
ac lin 9 5799999000 5.2199999e+10
wrdata tia_p_dc_below.txt v(ifqp) v(ifqn) v(outp,outn)
ac lin 10 1e+07 5.221e+10
wrdata tia_p_if_above.txt v(ifqp) v(ifqn) v(outp,outn)
ac lin 9 5790000000 5.219e+10
wrdata tia_p_if_below.txt v(ifqp) v(ifqn) v(outp,outn)
ac lin 10 2e+07 5.222e+10
wrdata tia_p_tone_above.txt v(ifqp) v(ifqn) v(outp,outn)
ac lin 9 5780000000 5.218e+10
wrdata tia_p_tone_below.txt v(ifqp) v(ifqn) v(outp,outn)

alter iinjn acmag = 1
alter iinjp acmag = 0
ac lin 10 1000 5.2200001e+10
wrdata tia_n_dc_above.txt v(ifqp) v(ifqn) v(outp,outn)
ac lin 9 5799999000 5.2199999e+10
wrdata tia_n_dc_below.txt v(ifqp) v(ifqn) v(outp,outn)
ac lin 10 1e+07 5.221e+10
wrdata tia_n_if_above.txt v(ifqp) v(ifqn) v(outp,outn)
ac lin 9 5790000000 5.219e+10
wrdata tia_n_if_below.txt v(ifqp) v(ifqn) v(outp,outn)
ac lin 10 2e+07 5.222e+10
wrdata tia_n_tone_above.txt v(ifqp) v(ifqn) v(outp,outn)
ac lin 9 5780000000 5.218e+10
wrdata tia_n_tone_below.txt v(ifqp) v(ifqn) v(outp,outn)
.endc
.end
