* tia: transimpedance stage on the quad's IF nodes

.subckt tia_feedback INP INN VGP VGN OUTP OUTN RSTN VDDA VSS

* INPUT RESISTORS
* About 200 ohm from each IF node to the amplifier's virtual ground. Every DC offset of the OTA drives
* current through the ring, and that current unbalances the two output drivers, whose curvature then
* turns the IF tones into a differential 10 MHz product. The resistors cut that current and the output
* swing for a given gain, which took the TIA's own product down about tenfold. Cif and the input
* common-mode loop's injectors stay on the IF nodes, so the ring still sees a low common-mode impedance
xrser1 INP VGP VSS rppd w=10u l=8u b=0
xrser2 INN VGN VSS rppd w=10u l=8u b=0

* FEEDBACK
* Rf 2.1 kohm sets about 20 dB of conversion gain against the ring, the source and the input resistors
* Cf keeps Rf Cf near 0.23 ns, so the feedback factor stays flat up to the loop crossing
xrf1 OUTP VGN VSS rppd w=2u l=16u b=0
xrf2 OUTN VGP VSS rppd w=2u l=16u b=0
xcf1 OUTP VGN cap_cmim w=8.3u l=8.3u
xcf2 OUTN VGP cap_cmim w=8.3u l=8.3u

* INPUT SHUNT
* 3 pF a side keeps the LO ripple on the ring's IF nodes small and is the input
* common-mode loop's dominant pole
xcif1 INP VSS cap_cmim w=44.7u l=44.7u
xcif2 INN VSS cap_cmim w=44.7u l=44.7u

* RESET
* RSTN arrives at VDDD levels, so both gate drives are rebuilt on VDDA
* 10u switches hold the residual gain in reset near one
xrinvp reset RSTN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrinvn reset RSTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xrbufp release reset VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrbufn release reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xtg1n OUTP reset VGN VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xtg1p OUTP release VGN VDDA sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xtg2n OUTN reset VGP VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xtg2p OUTN release VGP VDDA sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xtg3n OUTP reset OUTN VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xtg3p OUTP release OUTN VDDA sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u

* WIRE LOAD ESTIMATE
cwinp INP VSS 10f
cwinn INN VSS 10f
cwvgp VGP VSS 5f
cwvgn VGN VSS 5f
cwoutp OUTP VSS 10f
cwoutn OUTN VSS 10f
.ends tia_feedback

.subckt tia INP INN OUTP OUTN VCM IBIAS EN RSTN VDDA VSS
* The input loop senses the virtual ground and injects on the IF nodes
xamp VGP VGN OUTP OUTN OUTP OUTN INP INN VCM IBIAS EN RSTN VDDA VSS ota
xnet INP INN VGP VGN OUTP OUTN RSTN VDDA VSS tia_feedback
.ends tia

.subckt tia_follower INP INN OUTP OUTN VCM IBIAS EN RSTN VDDA VSS
* The quadrature pair's second TIA. Its IF nodes share one DC node with the first TIA's through the
* two rings and the RF pins, about 50 ohm in common mode, so a second input loop would fight the first
* over its offset. The injector pins go to VSS instead, and the first TIA's loop sets the level of all
* four inputs. The injector sources' current then flows to VSS as it would through the sinks, so both
* OTAs draw alike and no node is left floating
xamp VGP VGN OUTP OUTN OUTP OUTN VSS VSS VCM IBIAS EN RSTN VDDA VSS ota
xnet INP INN VGP VGN OUTP OUTN RSTN VDDA VSS tia_feedback
.ends tia_follower
