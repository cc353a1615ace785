MACDOR quadrature pair noise: input-referred noise of each channel in HOLD, both rings on one source
.include ../spice/tia.spice
.include ../spice/bias.spice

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
xbias en ibiasi ibiasq vcm vgb vdda 0 bias_pair

* SOURCE AND BOTH RINGS IN HOLD
vrf rfa rfb dc 0 ac 1
rsp rfa rfp 50 noisy=0
rsn rfb rfn 50 noisy=0
xrbp rfp vcm 0 rhigh w=0.5u l=155u b=0
xrbn rfn vcm 0 rhigh w=0.5u l=155u b=0
vlop lop 0 {vdd}
vlon lon 0 0
xquad_i rfp rfn lop lon ringip ringin 0 quad
xquad_q rfp rfn lop lon ringqp ringqn 0 quad

* AMPLIFIERS
xtia_i ringip ringin outip outin vcm ibiasi en rstn vdda 0 tia
xtia_q ringqp ringqn outqp outqn vcm ibiasq en rstn vdda 0 tia_follower

* LOADS
clip outip 0 0.5p
clin outin 0 0.5p
rli outip outin 20k
clqp outqp 0 0.5p
clqn outqn 0 0.5p
rlq outqp outqn 20k

.control
op
noise v(outip,outin) vrf lin 1 100k 100k
let vn_i_nv = 1e9*inoise_spectrum
print vn_i_nv
noise v(outqp,outqn) vrf lin 1 100k 100k
let vn_q_nv = 1e9*inoise_spectrum
print vn_q_nv
.endc
.end
