* ota: fully differential two-stage Miller OTA with resistive CMFB
.subckt ota INP INN OUTP OUTN VCM IBIAS EN VDDA VSS

* BIAS
xmbias IBIAS IBIAS VDDA VDDA sg13_lv_pmos w=2.5u l=0.4u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  ; 10 uA, every pMOS mirror has L 0.4u and 4 uA/um

* INPUT STAGE
* Pair wells tie to the common source, so |Vgs| stays low enough for VCM near 0.28 V at ss
xmtail tail IBIAS VDDA VDDA sg13_lv_pmos w=100u l=0.4u ng=40 ad=19p as=19.8p pd=115u ps=121u  ; 40x, 400 uA
xminput1 stagep INP tail tail sg13_lv_pmos w=400u l=0.5u ng=80 ad=76p as=77.5p pd=430u ps=441u  ; gm/ID 18 at 200 uA for 0.9 GHz loaded GBW with 0.4 pF
xminput2 stagen INN tail tail sg13_lv_pmos w=400u l=0.5u ng=80 ad=76p as=77.5p pd=430u ps=441u  ; gm/ID 18 at 200 uA for 0.9 GHz loaded GBW with 0.4 pF
* The CMFB sets the whole load, and a small pull-up feeds each stage node. Otherwise a high input common mode
* (it follows the outputs through Rf) turns the pair off and latches both outputs at VDDA
xmpullup1 stagep IBIAS VDDA VDDA sg13_lv_pmos w=5u l=0.4u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.4u  ; 2x, 20 uA
xmpullup2 stagen IBIAS VDDA VDDA sg13_lv_pmos w=5u l=0.4u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.4u  ; 2x, 20 uA
xmsink1 stagep cmfb_gate VSS VSS sg13_lv_nmos w=73.5u l=0.7u ng=17 ad=14.6p as=14.6p pd=84.6u ps=84.6u  ; 220 uA, ratio to the CMFB diode trimmed to centre the output common mode
xmsink2 stagen cmfb_gate VSS VSS sg13_lv_nmos w=73.5u l=0.7u ng=17 ad=14.6p as=14.6p pd=84.6u ps=84.6u  ; 220 uA, ratio to the CMFB diode trimmed to centre the output common mode

* OUTPUT STAGE
xmdriver1 OUTP stagep VSS VSS sg13_lv_nmos w=400u l=0.35u ng=80 ad=76p as=77.5p pd=430u ps=441u  ; 500 uA, wide for the lowest Vdsat at 0.1 V below VCM
xmdriver2 OUTN stagen VSS VSS sg13_lv_nmos w=400u l=0.35u ng=80 ad=76p as=77.5p pd=430u ps=441u  ; 500 uA, wide for the lowest Vdsat at 0.1 V below VCM
xmload1 OUTP IBIAS VDDA VDDA sg13_lv_pmos w=125u l=0.4u ng=50 ad=23.8p as=24.5p pd=144u ps=150u  ; 50x, 500 uA
xmload2 OUTN IBIAS VDDA VDDA sg13_lv_pmos w=125u l=0.4u ng=50 ad=23.8p as=24.5p pd=144u ps=150u  ; 50x, 500 uA

* COMPENSATION
xrzero1 stagep zerop VSS rppd w=2u l=2.4u b=0  ; nulling resistor, zero moved to the left half-plane
xrzero2 stagen zeron VSS rppd w=2u l=2.4u b=0
xcmiller1 zerop OUTP cap_cmim w=16.3u l=16.3u  ; Miller capacitor, 0.4 pF
xcmiller2 zeron OUTN cap_cmim w=16.3u l=16.3u

* COMMON-MODE FEEDBACK
xrsense1 OUTP sense VSS rppd w=0.5u l=48u b=0  ; 25 kohm sense, light against Rf
xrsense2 OUTN sense VSS rppd w=0.5u l=48u b=0
xcsense1 OUTP sense cap_cmim w=7u l=7u  ; cancels the sense pole
xcsense2 OUTN sense cap_cmim w=7u l=7u
* Split tails with a degeneration resistor between them: no DC drop, and the CM loop gain stays well under the DM one
xmcmfb_tail1 cmfb_tail1 IBIAS VDDA VDDA sg13_lv_pmos w=10u l=0.4u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u  ; 4x, 40 uA
xmcmfb_tail2 cmfb_tail2 IBIAS VDDA VDDA sg13_lv_pmos w=10u l=0.4u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u  ; 4x, 40 uA
xrdegen cmfb_tail1 cmfb_tail2 VSS rppd w=0.5u l=50u b=0  ; gm reduced about 8x, CM crossover near 40 MHz
xmcmfb_input1 cmfb_gate sense cmfb_tail1 cmfb_tail1 sg13_lv_pmos w=20u l=0.25u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u
xmcmfb_input2 dump VCM cmfb_tail2 cmfb_tail2 sg13_lv_pmos w=20u l=0.25u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u
xmcmfb_diode cmfb_gate cmfb_gate VSS VSS sg13_lv_nmos w=12.7u l=0.7u ng=3 ad=3.05p as=3.05p pd=18.4u ps=18.4u
xmdump_diode dump dump VSS VSS sg13_lv_nmos w=12.7u l=0.7u ng=3 ad=3.05p as=3.05p pd=18.4u ps=18.4u

* POWER-DOWN
* EN arrives at VDDD levels, so it is buffered twice on VDDA before it drives a pMOS gate
xminv1p disable EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xminv1n disable EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xminv2p enable disable VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xminv2n enable disable VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoff_bias IBIAS enable VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmoff_cmfb cmfb_gate disable VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoff_dump dump disable VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoff_stagep stagep disable VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmoff_stagen stagen disable VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

.ends ota
