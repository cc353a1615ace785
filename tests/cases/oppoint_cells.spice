* ota, with one driver's drain and source the other way round, as extraction may give them
.subckt ota INP INN OUTP OUTN SENSEP SENSEN INJP INJN VCM IBIAS EN RSTN VDDA VSS
X1 VSS stagep OUTP VSS sg13_lv_nmos w=400u l=0.35u ng=80
X2 OUTN stagen VSS VSS sg13_lv_nmos w=400u l=0.35u ng=80
X3 OUTP IBIAS VDDA VDDA sg13_lv_pmos w=125u l=0.4u ng=50
X4 OUTN IBIAS VDDA VDDA sg13_lv_pmos w=125u l=0.4u ng=50
X5 stagep INP tail tail sg13_lv_pmos w=400u l=0.5u ng=80
X6 stagen INN tail tail sg13_lv_pmos w=400u l=0.5u ng=80
X7 tail IBIAS VDDA VDDA sg13_lv_pmos w=100u l=0.4u ng=40
X8 stagep cmfb_gate VSS VSS sg13_lv_nmos w=73.5u l=0.7u ng=17
X9 stagen cmfb_gate VSS VSS sg13_lv_nmos w=73.5u l=0.7u ng=17
X10 cmfb_gate cmfb_gate VSS VSS sg13_lv_nmos w=12.7u l=0.7u ng=3
X11 disable EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
X12 disable EN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
X13 stagep disable VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
X14 IBIAS IBIAS VDDA VDDA sg13_lv_pmos w=2.5u l=0.4u ng=1
X15 SENSEP sense VSS rppd w=0.5u l=48u b=0
X16 sense SENSEN VSS rppd w=0.5u l=48u b=0
X17 cmfb_gate sense cmfb_tail cmfb_tail sg13_lv_pmos w=20u l=0.25u ng=4
X18 cmfb_tail IBIAS VDDA VDDA sg13_lv_pmos w=10u l=0.4u ng=4
X19 zerop OUTP cap_cmim w=16.3u l=16.3u
Cw0 OUTP VSS 1f
Rfloat0 net_a 0 1e15
.ends ota

.subckt tia_feedback INP INN VGP VGN OUTP OUTN VDDA VSS
xrser1 INP VGP VSS rppd w=10u l=8u b=0
xrser2 INN VGN VSS rppd w=10u l=8u b=0
xrf1 OUTP VGN VSS rppd w=2u l=16u b=0
xrf2 OUTN VGP VSS rppd w=2u l=16u b=0
xcf1 OUTP VGN cap_cmim w=8.3u l=8.3u
xtg1 OUTP reset VGN VSS sg13_lv_nmos w=10u l=0.13u ng=2
.ends tia_feedback

.subckt quad RFP RFN LOP IFQP VSS
x1 RFP LOP IFQP VSS sg13_lv_nmos w=36u l=0.13u ng=18
.ends quad
