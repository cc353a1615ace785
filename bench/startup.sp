MACDOR bias: start-up from power-down with real loads
.param tedge=100n

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* ENABLE
ven en_src 0 pwl(0 0 {tedge} 0 {tedge+100p} {vddd})
ren en_src en_in 50
xbuf en en_in vddd 0 sg13g2_buf_1

xdut en ibias vcm vgb vdda 0 bias

* OTA IBIAS TERMINATION
* vib only senses the reference current
vib ibias ibd 0
xmd ibd ibd vdda vdda sg13_lv_pmos w=5u l=0.4u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.4u

* VCM LOAD
* RF bias resistors into the ring's source nodes, and the CMFB reference gates
xrfp vcm rfp 0 rhigh w=0.5u l=155u b=0
xrfn vcm rfn 0 rhigh w=0.5u l=155u b=0
crfp rfp 0 150f
crfn rfn 0 150f
cgate vcm 0 100f

* VGB LOAD
* Two lo_bias returns, rppd into cap_cmim decoupling
xrgp vgb gbp 0 rppd w=0.5u l=38u b=0
xrgn vgb gbn 0 rppd w=0.5u l=38u b=0
xcgp gbp 0 cap_cmim w=58u l=58u
xcgn gbn 0 cap_cmim w=58u l=58u

.control
save i(vib) i(vdda) v(vcm) v(vgb)
tran 0.2n 2.5u

meas tran vcm_v avg v(vcm) from=2.1u to=2.5u
meas tran vgb_v avg v(vgb) from=2.1u to=2.5u
meas tran iddfinal avg i(vdda) from=2.1u to=2.5u

* Power-down state before the edge
meas tran iddpd avg i(vdda) from=50n to=100n
meas tran ibiaspd avg i(vib) from=50n to=100n
let idd_ua = -iddfinal/1u
let pd_ua = -iddpd/1u
let ibias_pd_na = -ibiaspd/1n
print vcm_v vgb_v idd_ua pd_ua ibias_pd_na

* Reference current for the start-up time
let iref = -i(vib)
set wr_singlescale
set wr_vecnames
option numdgt=10
wrdata startup.txt iref
.endc
.end
