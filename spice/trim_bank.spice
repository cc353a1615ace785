.subckt trim_bank LOM TRIM0 TRIM1 TRIM2 TRIM3 VDDA VSS

* BIT 0
* Inverter on VDDA. The pMOS is 1u/0.13u, not minimum, because it must lift up to 3.9 pF of
* control-node capacitor back to VDDA within tens of nanoseconds when TRIM changes
xm0p ctl0 TRIM0 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xm0n ctl0 TRIM0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
* Unit pMOS varactor, gate on LOM at VSS, source and drain on the control node, well on VDDA.
* It is inverted (44 fF) with its control at VDDA and depleted (11 fF) at VSS, flat for 0.4 V either way.
* A pMOS is used because an inverted nMOS unit tunnels 16 nA at ff and 85 C, ten times as much.
* Note that a higher code lowers the capacitance, since TRIM high puts the control node at VSS.
xv0_0 ctl0 LOM ctl0 VDDA sg13_lv_pmos w=7.1u l=0.5u ng=2 ad=1.2p as=1.7p pd=4.3u ps=8.6u
* One 0.49 pF ground per varactor keeps the bits in exact binary ratio at 5.8 GHz
xc0_0 ctl0 VSS cap_cmim w=18u l=18u

* BIT 1
xm1p ctl1 TRIM1 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xm1n ctl1 TRIM1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
xv1_0 ctl1 LOM ctl1 VDDA sg13_lv_pmos w=7.1u l=0.5u ng=2 ad=1.2p as=1.7p pd=4.3u ps=8.6u
xv1_1 ctl1 LOM ctl1 VDDA sg13_lv_pmos w=7.1u l=0.5u ng=2 ad=1.2p as=1.7p pd=4.3u ps=8.6u
xc1_0 ctl1 VSS cap_cmim w=18u l=18u
xc1_1 ctl1 VSS cap_cmim w=18u l=18u

* BIT 2
xm2p ctl2 TRIM2 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xm2n ctl2 TRIM2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
xv2_0 ctl2 LOM ctl2 VDDA sg13_lv_pmos w=7.1u l=0.5u ng=2 ad=1.2p as=1.7p pd=4.3u ps=8.6u
xv2_1 ctl2 LOM ctl2 VDDA sg13_lv_pmos w=7.1u l=0.5u ng=2 ad=1.2p as=1.7p pd=4.3u ps=8.6u
xv2_2 ctl2 LOM ctl2 VDDA sg13_lv_pmos w=7.1u l=0.5u ng=2 ad=1.2p as=1.7p pd=4.3u ps=8.6u
xv2_3 ctl2 LOM ctl2 VDDA sg13_lv_pmos w=7.1u l=0.5u ng=2 ad=1.2p as=1.7p pd=4.3u ps=8.6u
xc2_0 ctl2 VSS cap_cmim w=18u l=18u
xc2_1 ctl2 VSS cap_cmim w=18u l=18u
xc2_2 ctl2 VSS cap_cmim w=18u l=18u
xc2_3 ctl2 VSS cap_cmim w=18u l=18u

* BIT 3
xm3p ctl3 TRIM3 VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xm3n ctl3 TRIM3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
xv3_0 ctl3 LOM ctl3 VDDA sg13_lv_pmos w=7.1u l=0.5u ng=2 ad=1.2p as=1.7p pd=4.3u ps=8.6u
xv3_1 ctl3 LOM ctl3 VDDA sg13_lv_pmos w=7.1u l=0.5u ng=2 ad=1.2p as=1.7p pd=4.3u ps=8.6u
xv3_2 ctl3 LOM ctl3 VDDA sg13_lv_pmos w=7.1u l=0.5u ng=2 ad=1.2p as=1.7p pd=4.3u ps=8.6u
xv3_3 ctl3 LOM ctl3 VDDA sg13_lv_pmos w=7.1u l=0.5u ng=2 ad=1.2p as=1.7p pd=4.3u ps=8.6u
xv3_4 ctl3 LOM ctl3 VDDA sg13_lv_pmos w=7.1u l=0.5u ng=2 ad=1.2p as=1.7p pd=4.3u ps=8.6u
xv3_5 ctl3 LOM ctl3 VDDA sg13_lv_pmos w=7.1u l=0.5u ng=2 ad=1.2p as=1.7p pd=4.3u ps=8.6u
xv3_6 ctl3 LOM ctl3 VDDA sg13_lv_pmos w=7.1u l=0.5u ng=2 ad=1.2p as=1.7p pd=4.3u ps=8.6u
xv3_7 ctl3 LOM ctl3 VDDA sg13_lv_pmos w=7.1u l=0.5u ng=2 ad=1.2p as=1.7p pd=4.3u ps=8.6u
xc3_0 ctl3 VSS cap_cmim w=18u l=18u
xc3_1 ctl3 VSS cap_cmim w=18u l=18u
xc3_2 ctl3 VSS cap_cmim w=18u l=18u
xc3_3 ctl3 VSS cap_cmim w=18u l=18u
xc3_4 ctl3 VSS cap_cmim w=18u l=18u
xc3_5 ctl3 VSS cap_cmim w=18u l=18u
xc3_6 ctl3 VSS cap_cmim w=18u l=18u
xc3_7 ctl3 VSS cap_cmim w=18u l=18u

.ends trim_bank
