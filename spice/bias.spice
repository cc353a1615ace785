* bias: constant-gm reference, VCM and VGB generators
.subckt bias EN IBIAS VCM VGB VDDA VSS

* ENABLE LEVEL SHIFT
* EN arrives at VDDD levels, so both switch drives are rebuilt on VDDA by minimum inverters
xmi1n enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmi1p enb EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmi2n ena enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmi2p ena enb VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* BETA MULTIPLIER
* K = 4 and Rs 12.7 kohm set gm = 1/Rs on the 1u/1u unit, 10 uA a branch at tt (6 uA at ss, 16 uA at ff).
* L = 1u on both mirrors. With L = 2u the gate area of pg and ng held the loop's settling near 40 ns
* a time constant, so the bias took 225 ns to reach 1 % at ss; at 1u it starts in 50 ns. The 4u/1u pMOS
* keep |Vgs| near 0.6 V, which leaves 0.24 V across the VGB source at ss.
xmn1 ng ng VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmn2a pg ng ns VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmn2b pg ng ns VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmn2c pg ng ns VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmn2d pg ng ns VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xrs ns VSS VSS rppd w=1u l=48u b=0
xmp1 ng pg VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmp2 pg pg VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u

* START-UP
* A 10u long pMOS lifts kick with about 1 uA; xms2 pulls it down as soon as ng rises
xms1 kick enb VDDA VDDA sg13_lv_pmos w=0.5u l=10u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xms2 kick ng VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u
xms3 pg kick VSS VSS sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* IBIAS OUTPUT
* Unit copy of the diode, sinks 10 uA from the OTA's pMOS diode
xmo1 IBIAS ng VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmo2 IBIAS ng VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* VCM
* The 12u/4u diode sits where the threshold's fall with temperature cancels the rise of the
* constant-gm overdrive, so vz holds near 0.36 V at every corner; VCM is a resistor ratio of it
xmp3a vz pg VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmp3b vz pg VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmz vz vz VSS VSS sg13_lv_nmos w=12u l=4u ng=1 ad=3.6p as=3.6p pd=24.6u ps=24.6u
xrd1 vz VCM VSS rppd w=0.5u l=28u b=0
xrd2 VCM VSS VSS rppd w=0.5u l=106u b=0

* VGB
* Low-density replica of a quad switch with its source at a copy of VCM, so VGB - VCM tracks the
* switch threshold. The four 16u/4u diodes of vcmr sit near VCM and take the replica current, so VCM
* carries none. Four units (40 uA) keep Rout under 3.6 kohm, 36 ns into 10 pF of lo_bias returns.
xmp4a VGB pg VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmp4b VGB pg VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmp4c VGB pg VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmp4d VGB pg VDDA VDDA sg13_lv_pmos w=4u l=1u ng=1 ad=1.2p as=1.2p pd=8.6u ps=8.6u
xmg VGB VGB vcmr VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
xmr1 vcmr vcmr VSS VSS sg13_lv_nmos w=16u l=4u ng=1 ad=4.8p as=4.8p pd=32.6u ps=32.6u
xmr2 vcmr vcmr VSS VSS sg13_lv_nmos w=16u l=4u ng=1 ad=4.8p as=4.8p pd=32.6u ps=32.6u
xmr3 vcmr vcmr VSS VSS sg13_lv_nmos w=16u l=4u ng=1 ad=4.8p as=4.8p pd=32.6u ps=32.6u
xmr4 vcmr vcmr VSS VSS sg13_lv_nmos w=16u l=4u ng=1 ad=4.8p as=4.8p pd=32.6u ps=32.6u

* POWER-DOWN SWITCHES
* Near-minimum sizes keep the ff leakage low; the VGB switch is wider to empty the lo_bias returns
xmsp pg ena VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmsn ng enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmsk kick enb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.15p as=0.15p pd=1.6u ps=1.6u
xmsc VCM enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmsg VGB enb VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.6p as=0.6p pd=4.6u ps=4.6u

* WIRE LOAD ESTIMATE
cwpg pg VSS 5f
cwng ng VSS 5f
cwvz vz VSS 3f
cwvcm VCM VSS 10f
cwvgb VGB VSS 10f
cwib IBIAS VSS 10f
.ends bias

.subckt bias_pair EN IBIASI IBIASQ VCM VGB VDDA VSS
* The quadrature pair's bias. The reference sinks IBIASI from the first OTA's diode, and a copy of that
* diode's current, turned by an nMOS diode, sinks IBIASQ from the second OTA's. Both OTAs pull their
* IBIAS pins to VDDA in power-down, so the copy is off with them
xbias EN IBIASI VCM VGB VDDA VSS bias

* SECOND IBIAS OUTPUT
xmc1 copy IBIASI VDDA VDDA sg13_lv_pmos w=5u l=0.4u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.4u  ; as the OTA's diode, 20 uA
xmd1 copy copy VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmd2 copy copy VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmq1 IBIASQ copy VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u
xmq2 IBIASQ copy VSS VSS sg13_lv_nmos w=1u l=1u ng=1 ad=0.3p as=0.3p pd=2.6u ps=2.6u

* WIRE LOAD ESTIMATE
cwcopy copy VSS 5f
cwibq IBIASQ VSS 10f
.ends bias_pair
