.subckt lo_bias GBP GBN VGB HOLD BIAS_EN VDDA VSS

* GATE RETURNS
* 2.9 kohm with 4.1 pF, plus the feed switch, gives 14 ns at tt and stays under 20 ns at ss
xr1 feedp GBP VSS rppd w=1u l=11u b=0
xr2 feedn GBN VSS rppd w=1u l=11u b=0
* 4.1 pF is 7 ohm at 5.8 GHz, the RF ground of each secondary
xc1 GBP VSS cap_cmim w=52u l=52u
xc2 GBN VSS cap_cmim w=52u l=52u

* HOLD LOGIC
* Minimum-width gates on VDDA, leakage only since both inputs sit at a rail
xm1 hold_n HOLD VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
xm2 hold_n BIAS_EN VDDA VDDA sg13_lv_pmos w=0.3u l=0.5u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
xm3 hold_n HOLD stack VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
xm4 stack BIAS_EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u
xm5 hold_on hold_n VDDA VDDA sg13_lv_pmos w=0.6u l=0.5u ng=1 ad=0.2p as=0.2p pd=2.2u ps=2.2u
xm6 hold_on hold_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.3u ps=1.3u

* RETURN FEED SWITCHES
* HOLD opens the feed from VGB and ties the far end of each return resistor to a rail, so no DC
* current runs from a rail into VGB and each return reaches its rail within about 15 ns.
* The pMOS carries the pass gate, since VGB sits too high for the nMOS at ss. It is wide because
* its on-resistance adds to the return resistor; the gate sits at a rail, so it adds no leakage.
xm7 VGB hold_on feedp VDDA sg13_lv_pmos w=24u l=0.13u ng=6 ad=3.6p as=4.6p pd=25u ps=31u
xm8 VGB hold_n feedp VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.7p as=1.1p pd=5.4u ps=7.4u
xm9 VGB hold_on feedn VDDA sg13_lv_pmos w=24u l=0.13u ng=6 ad=3.6p as=4.6p pd=25u ps=31u
xm10 VGB hold_n feedn VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.7p as=1.1p pd=5.4u ps=7.4u
xm11 feedp hold_n VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xm12 feedn hold_on VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
* Idle copies give each feed node the same junction load
xm13 feedn VDDA VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xm14 feedp VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u

* WIRE LOAD ESTIMATE
* Return nets about 60 um each to the balun
cwgbp GBP VSS 6f
cwgbn GBN VSS 6f
cwfeedp feedp VSS 2f
cwfeedn feedn VSS 2f
.ends lo_bias
