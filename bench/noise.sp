MACDOR noise: input-referred noise of the IF amplifier in HOLD
.include ../spice/tia.spice

* The source resistors are noiseless, so the figure holds the circuit's noise alone
* KLU breaks .noise, so the sparse solver is selected
.option sparse

* SUPPLY AND CONTROLS
vsup vdda 0 {vdd}
ven ens 0 {vddd}
ren ens en 100
vrst rsts 0 {vddd}
rrst rsts rstn 100

* REFERENCES
xbias en ibias vcm vgb vdda 0 bias

* SOURCE AND RING IN HOLD
vrf rfa rfb dc 0 ac 1
rsp rfa rfp 50 noisy=0
rsn rfb rfn 50 noisy=0
xrbp rfp vcm 0 rhigh w=0.5u l=155u b=0
xrbn rfn vcm 0 rhigh w=0.5u l=155u b=0
vlop lop 0 {vdd}
vlon lon 0 0
xquad rfp rfn lop lon ifqp ifqn 0 quad

* AMPLIFIER
xtia ifqp ifqn outp outn vcm ibias en rstn vdda 0 tia

* LOAD
clp outp 0 0.5p
cln outn 0 0.5p
rl outp outn 20k

.control
op
noise v(outp,outn) vrf lin 1 100k 100k 1
setplot noise1
let vn_nv = 1e9*inoise_spectrum
print vn_nv

* NOISE SHARES
* The summary holds each device's output noise in V/rtHz and its parts, and the post script adds powers
print all > noise.txt
.endc
.end
