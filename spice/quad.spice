* quad: passive double-balanced nMOS ring
.subckt quad RFP RFN LOP LON IFQP IFQN VSS

* SWITCHES
* W 36u for Ron 34 ohm at tt with the gate at VDDA and the source at VCM; 2u fingers keep the gate resistance low
* Drains on the IF side take the smaller diffusion, since the TIA input sees them
xm1 IFQP LOP RFP VSS sg13_lv_nmos w=36u l=0.13u ng=18 ad=6.1p as=6.8p pd=10u ps=12u
xm2 IFQN LON RFP VSS sg13_lv_nmos w=36u l=0.13u ng=18 ad=6.1p as=6.8p pd=10u ps=12u
xm3 IFQN LOP RFN VSS sg13_lv_nmos w=36u l=0.13u ng=18 ad=6.1p as=6.8p pd=10u ps=12u
xm4 IFQP LON RFN VSS sg13_lv_nmos w=36u l=0.13u ng=18 ad=6.1p as=6.8p pd=10u ps=12u

.ends quad
