oppoint cases: the OTA with an input common-mode loop added
.subckt ota INP INN OUTP OUTN VCM IBIAS EN RST VDDA VSS
X1 VSS stagep OUTP VSS sg13_lv_nmos w=400u l=0.35u ng=80
X2 OUTN stagen VSS VSS sg13_lv_nmos w=400u l=0.35u ng=80
X3 OUTP IBIAS VDDA VDDA sg13_lv_pmos w=125u l=0.4u ng=50
X5 stagep INP tail tail sg13_lv_pmos w=400u l=0.5u ng=80
X6 stagen INN tail tail sg13_lv_pmos w=400u l=0.5u ng=80
X7 tail IBIAS VDDA VDDA sg13_lv_pmos w=100u l=0.4u ng=40
X8 stagep cmfb_gate VSS VSS sg13_lv_nmos w=73.5u l=0.7u ng=17
X10 cmfb_gate cmfb_gate VSS VSS sg13_lv_nmos w=12.7u l=0.7u ng=3
X15 OUTP sense VSS rppd w=0.5u l=48u b=0
X17 cmfb_gate sense cmfb_tail1 cmfb_tail1 sg13_lv_pmos w=20u l=0.25u ng=4
X20 cmfb_tail1 cmfb_tail2 VSS rppd w=0.5u l=50u b=0
X21 dump VCM cmfb_tail2 cmfb_tail2 sg13_lv_pmos w=20u l=0.25u ng=4
X22 dump dump VSS VSS sg13_lv_nmos w=12.7u l=0.7u ng=3
X30 amp_out INP loop_tail loop_tail sg13_lv_pmos w=2u l=0.5u ng=1
X31 amp_out INN loop_tail loop_tail sg13_lv_pmos w=2u l=0.5u ng=1
X32 amp_ref VCM loop_tail loop_tail sg13_lv_pmos w=4u l=0.5u ng=1
X33 loop_tail IBIAS VDDA VDDA sg13_lv_pmos w=2.5u l=0.4u ng=1
X34 amp_out amp_out VSS VSS sg13_lv_nmos w=1u l=1u ng=1
X35 amp_ref amp_ref VSS VSS sg13_lv_nmos w=1u l=1u ng=1
X36 park_n amp_out INP VSS sg13_lv_nmos w=1u l=1u ng=1
X37 VSS RST park_n VSS sg13_lv_nmos w=1u l=0.13u ng=1
X38 INN IBIAS park_p VDDA sg13_lv_pmos w=2.5u l=0.4u ng=1
X39 park_p rst_b VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
X40 rst_b RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
X41 rst_b RST VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
.ends ota

xota ifqp ifqn otap otan vcm ibias en rst vdda 0 ota
.end
