* ota: fully differential two-stage Miller OTA with resistive CMFB and an input common-mode loop
.subckt ota INP INN OUTP OUTN SENSEP SENSEN INJP INJN VCM IBIAS EN RSTN VDDA VSS

* BIAS
xmbias IBIAS IBIAS VDDA VDDA sg13_lv_pmos w=5u l=0.4u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.4u  ; 20 uA, every pMOS mirror has L 0.4u and 4 uA/um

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
* The sense pins join OUTP and OUTN in the TIA, and the loop bench breaks the loop there
xrsense1 SENSEP sense VSS rppd w=0.5u l=48u b=0  ; 25 kohm sense, light against Rf
xrsense2 SENSEN sense VSS rppd w=0.5u l=48u b=0
xcsense1 SENSEP sense cap_cmim w=7u l=7u  ; cancels the sense pole
xcsense2 SENSEN sense cap_cmim w=7u l=7u
* Split tails with a degeneration resistor between them: no DC drop, and the CM loop gain stays well under the DM one
xmcmfb_tail1 cmfb_tail1 IBIAS VDDA VDDA sg13_lv_pmos w=10u l=0.4u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u  ; 4x, 40 uA
xmcmfb_tail2 cmfb_tail2 IBIAS VDDA VDDA sg13_lv_pmos w=10u l=0.4u ng=4 ad=1.9p as=2.65p pd=11.5u ps=17.1u  ; 4x, 40 uA
xrdegen cmfb_tail1 cmfb_tail2 VSS rppd w=0.5u l=50u b=0  ; gm reduced about 8x, CM crossover near 40 MHz
xmcmfb_input1 cmfb_gate sense cmfb_tail1 cmfb_tail1 sg13_lv_pmos w=20u l=0.25u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u
xmcmfb_input2 dump cmfb_ref cmfb_tail2 cmfb_tail2 sg13_lv_pmos w=20u l=0.25u ng=4 ad=3.8p as=5.3p pd=21.5u ps=32.1u
xmcmfb_diode cmfb_gate cmfb_gate VSS VSS sg13_lv_nmos w=12.7u l=0.7u ng=3 ad=3.05p as=3.05p pd=18.4u ps=18.4u
xmdump_diode dump dump VSS VSS sg13_lv_nmos w=12.7u l=0.7u ng=3 ad=3.05p as=3.05p pd=18.4u ps=18.4u

* OUTPUT LEVEL INTEGRATOR
* The degenerated CMFB leaves its outputs tens of mV off under mismatch, so a slow amplifier moves the
* CMFB's reference until the sense node sits at VCM. Its crossing near 4 MHz stays a decade under the
* CMFB loop's. While RSTN is low the reference is held at VCM and the amplifier's tail is off, so it
* starts from VCM at the release and never drives current into VCM, a resistive divider
xmocm_tail ocm_tail IBIAS ocm_supply VDDA sg13_lv_pmos w=0.25u l=1.2u ng=1 ad=0.085p as=0.085p pd=1.18u ps=1.18u  ; 0.33 uA
xmocm_sense cmfb_ref sense ocm_tail ocm_tail sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  ; 4 um2 for a 2 mV offset
xmocm_ref ocm_mirror VCM ocm_tail ocm_tail sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmocm_mirror1 ocm_mirror ocm_mirror VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmocm_mirror2 cmfb_ref ocm_mirror VSS VSS sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcocm cmfb_ref VSS cap_cmim w=11.5u l=11.5u  ; 0.2 pF
xmocm_hold cmfb_ref reset VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmocm_park ocm_supply reset VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* INPUT COMMON-MODE LOOP
* A pMOS error amplifier compares the IF nodes' mean with VCM and drives the injector gates at icm_x.
* Its gain into the diode, times the 12.5:1 injector ratio, sets the common-mode input impedance near
* 150 ohm at 20 MHz. Cif is the loop's dominant pole and icm_x the second, so the injectors and diode are
* short devices and the ratio is kept low
xmicm_tail icm_tail IBIAS VDDA VDDA sg13_lv_pmos w=27.5u l=0.4u ng=11 ad=5.6p as=5.5p pd=34.5u ps=34.4u  ; 11x, 110 uA
xmicm_sense1 icm_mirror INP icm_tail icm_tail sg13_lv_pmos w=40u l=0.25u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u  ; weak inversion, gm/ID near 20
xmicm_sense2 icm_mirror INN icm_tail icm_tail sg13_lv_pmos w=40u l=0.25u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u
xmicm_ref1 icm_x VCM icm_tail icm_tail sg13_lv_pmos w=40u l=0.25u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u
xmicm_ref2 icm_x VCM icm_tail icm_tail sg13_lv_pmos w=40u l=0.25u ng=4 ad=7.6p as=10.6p pd=41.5u ps=62.1u
xmicm_mirror1 icm_mirror icm_mirror VSS VSS sg13_lv_nmos w=5u l=0.5u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.4u
xmicm_mirror2 icm_x icm_mirror VSS VSS sg13_lv_nmos w=5u l=0.5u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.4u
* The feed matches the diode's share of the injector current, so the amplifier balances with no offset
xmicm_feed icm_x IBIAS VDDA VDDA sg13_lv_pmos w=1.8u l=0.4u ng=1 ad=0.612p as=0.612p pd=4.28u ps=4.28u  ; 7.2 uA
xmicm_diode icm_x icm_x VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmicm_sink1 icm_injp icm_x VSS VSS sg13_lv_nmos w=15u l=0.13u ng=4 ad=2.85p as=3.98p pd=16.5u ps=24.6u  ; 12.5x the diode, 90 uA
xmicm_sink2 icm_injn icm_x VSS VSS sg13_lv_nmos w=15u l=0.13u ng=4 ad=2.85p as=3.98p pd=16.5u ps=24.6u  ; 12.5x the diode, 90 uA
xmicm_source1 icm_injp IBIAS VDDA VDDA sg13_lv_pmos w=22.5u l=0.4u ng=10 ad=4.28p as=4.99p pd=26.3u ps=31.9u  ; 9x, 90 uA
xmicm_source2 icm_injn IBIAS VDDA VDDA sg13_lv_pmos w=22.5u l=0.4u ng=10 ad=4.28p as=4.99p pd=26.3u ps=31.9u  ; 9x, 90 uA

* INPUT LOOP PARKING
* In reset the TIA's switches join its inputs and outputs, where the output CMFB already holds the level,
* so the injectors are cut from the inputs while RSTN is low. Their current keeps flowing, so the supply
* does not step at the release
xmpark_p icm_injp release INJP VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xmpark_n icm_injn release INJN VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
* RSTN arrives at VDDD levels, so both switch drives are rebuilt on VDDA
xmrinvp reset RSTN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmrinvn reset RSTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xmrbufp release reset VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmrbufn release reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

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
