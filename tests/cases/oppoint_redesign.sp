oppoint cases: the OTA with its input common-mode loop and output level integrator
.subckt ota INP INN OUTP OUTN SENSEP SENSEN INJP INJN VCM IBIAS EN RSTN VDDA VSS
X1 VSS stagep OUTP VSS sg13_lv_nmos w=400u l=0.35u ng=80
X2 OUTN stagen VSS VSS sg13_lv_nmos w=400u l=0.35u ng=80
X3 OUTP IBIAS VDDA VDDA sg13_lv_pmos w=125u l=0.4u ng=50
X5 stagep INP tail tail sg13_lv_pmos w=400u l=0.5u ng=80
X6 stagen INN tail tail sg13_lv_pmos w=400u l=0.5u ng=80
X7 tail IBIAS VDDA VDDA sg13_lv_pmos w=100u l=0.4u ng=40
X8 stagep cmfb_gate VSS VSS sg13_lv_nmos w=73.5u l=0.7u ng=17
X10 cmfb_gate cmfb_gate VSS VSS sg13_lv_nmos w=12.7u l=0.7u ng=3
X15 SENSEP sense VSS rppd w=0.5u l=48u b=0
X17 cmfb_gate sense cmfb_tail1 cmfb_tail1 sg13_lv_pmos w=20u l=0.25u ng=4
X20 cmfb_tail1 cmfb_tail2 VSS rppd w=0.5u l=50u b=0
X21 dump cmfb_ref cmfb_tail2 cmfb_tail2 sg13_lv_pmos w=20u l=0.25u ng=4
X22 dump dump VSS VSS sg13_lv_nmos w=12.7u l=0.7u ng=3
X23 cmfb_ref sense ocm_tail ocm_tail sg13_lv_pmos w=4u l=1u ng=1
X24 ocm_mirror VCM ocm_tail ocm_tail sg13_lv_pmos w=4u l=1u ng=1
X25 ocm_tail IBIAS VDDA VDDA sg13_lv_pmos w=0.25u l=0.4u ng=1
X26 ocm_mirror ocm_mirror VSS VSS sg13_lv_nmos w=2u l=2u ng=1
X27 cmfb_ref ocm_mirror VSS VSS sg13_lv_nmos w=2u l=2u ng=1
X28 cmfb_ref reset VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1
X30 icm_mirror INP icm_tail icm_tail sg13_lv_pmos w=40u l=0.25u ng=4
X31 icm_mirror INN icm_tail icm_tail sg13_lv_pmos w=40u l=0.25u ng=4
X32 icm_x VCM icm_tail icm_tail sg13_lv_pmos w=40u l=0.25u ng=4
X33 icm_tail IBIAS VDDA VDDA sg13_lv_pmos w=27.5u l=0.4u ng=11
X34 icm_mirror icm_mirror VSS VSS sg13_lv_nmos w=5u l=0.5u ng=2
X35 icm_x icm_mirror VSS VSS sg13_lv_nmos w=5u l=0.5u ng=2
X36 INJP icm_x icm_snp VSS sg13_lv_nmos w=20u l=0.26u ng=4
X37 icm_snp release VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2
X38 INJN IBIAS icm_spn VDDA sg13_lv_pmos w=25u l=0.4u ng=10
X39 icm_spn reset VDDA VDDA sg13_lv_pmos w=10u l=0.13u ng=2
X40 reset RSTN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
X41 reset RSTN VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
X42 release reset VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
X43 release reset VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
X44 icm_x IBIAS VDDA VDDA sg13_lv_pmos w=0.75u l=0.4u ng=1
.ends ota

xota ifqp ifqn otap otan otap otan ifqp ifqn vcm ibias en rstn vdda 0 ota
.end
