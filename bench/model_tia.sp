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

* RING SOURCE
* The two-tone runs drive the inputs from a Norton source. Two switches in series with the 100 ohm RF
* source (Ron 33 ohm at tt) give 166 ohm across the IF nodes, and the floating source adds no common-mode
* path. The resistor stays open (1 Tohm) for the AC grids, which take the TIA alone.
.param r_ring=1e12 tone_sign=1
vtone1 tone1 0 sin(0 1 10meg)
vtone2 tone2 0 sin(0 {tone_sign} 20meg)
gtone1 ifqn ifqp tone1 0 12.5u
gtone2 ifqn ifqp tone2 0 12.5u
rring ifqp ifqn {r_ring}

.control
save v(ifqp) v(ifqn) v(outp) v(outn) v(vcm) v(tone1) v(tone2)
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

* TWO TONES
* 12.5 uA a tone gives about 32 mV a tone at the output, where the product is second order. Under
* mismatch (seed 4 at tt, 0.47 uV) 25 uA raised the coefficient by 7 % and 6.25 uA lowered it by 1.5 %,
* reltol 1e-5 moved it by 0.01 %, and a window from 200 ns by 0.05 %. Without mismatch it is 250 times
* smaller. Near the core's two-tone level (100 uA, 250 mV) it grows 3 to 8 times, so keep the tones small.
* The second run reverses the 20 MHz tone, so the 10 MHz product separates from the fundamental.
alterparam r_ring=166
reset
tran 0.1n 200n 0 0.1n
rusage time
wrdata tia_two_plus.txt v(tone1) v(tone2) v(outp) v(outn)
alterparam tone_sign=-1
reset
tran 0.1n 200n 0 0.1n
rusage time
wrdata tia_two_minus.txt v(tone1) v(tone2) v(outp) v(outn)
.endc
.end
