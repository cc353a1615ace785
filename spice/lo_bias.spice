.subckt lo_bias GBP GBN VGB HOLD BIAS_EN VDDA VSS

* GATE RETURNS
* 3.6 kohm with 4.1 pF gives 15 ns, under 20 ns with the wcs resistor and capacitor
xr1 VGB GBP VSS rppd w=1u l=13.7u b=0
xr2 VGB GBN VSS rppd w=1u l=13.7u b=0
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

* HOLD SWITCHES
* About 400 ohm on, so a return lands within 70 mV of its rail against the 3.6 kohm bias resistor.
* A wider pMOS pair would cost power-down leakage, since both stay across the full supply.
xm7 GBP hold_n VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.7p as=1.1p pd=5.4u ps=7.4u
xm8 GBN hold_on VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.7p as=1.1p pd=5.4u ps=7.4u
* Idle copies load each return with the same drain capacitance
xm9 GBN VDDA VDDA VDDA sg13_lv_pmos w=4u l=0.13u ng=2 ad=0.7p as=1.1p pd=5.4u ps=7.4u
xm10 GBP VSS VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.7p as=1.1p pd=5.4u ps=7.4u

* WIRE LOAD ESTIMATE
* Return nets about 60 um each to the balun
cwgbp GBP VSS 6f
cwgbn GBN VSS 6f
.ends lo_bias
