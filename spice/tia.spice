* tia: transimpedance stage on the quad's IF nodes

.subckt tia_feedback INP INN OUTP OUTN RSTN VDDA VSS

* FEEDBACK
* Rf 1.3 kohm sets 20 dB of conversion gain with 84 ohm a side into the virtual ground
* Cf matches Rf*Cf to Cif*84 ohm, so the feedback factor stays flat up to the loop crossing
xrf1 OUTP INN VSS rppd w=2u l=11u b=0
xrf2 OUTN INP VSS rppd w=2u l=11u b=0
xcf1 OUTP INN cap_cmim w=10u l=10u
xcf2 OUTN INP cap_cmim w=10u l=10u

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
xtg1n OUTP reset INN VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xtg1p OUTP release INN VDDA sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xtg2n OUTN reset INP VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xtg2p OUTN release INP VDDA sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xtg3n OUTP reset OUTN VSS sg13_lv_nmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u
xtg3p OUTP release OUTN VDDA sg13_lv_pmos w=10u l=0.13u ng=2 ad=1.9p as=3.4p pd=10.8u ps=21.4u

* WIRE LOAD ESTIMATE
cwinp INP VSS 10f
cwinn INN VSS 10f
cwoutp OUTP VSS 10f
cwoutn OUTN VSS 10f
.ends tia_feedback

.subckt tia INP INN OUTP OUTN VCM IBIAS EN RSTN VDDA VSS
xamp INP INN OUTP OUTN OUTP OUTN INP INN VCM IBIAS EN RSTN VDDA VSS ota
xnet INP INN OUTP OUTN RSTN VDDA VSS tia_feedback
.ends tia
