* SUPPLIES AND CONTROLS
vdda vdda 0 {vdd}
vbias_en bias_en 0 {vddd}
vhold hold 0 0

* BIAS
* The real VGB and VCM, because the switches' peak gate-to-channel voltage is taken here
xref bias_en ibias vcm vgb vdda 0 bias
xibias ibias ibias vdda vdda sg13_lv_pmos w=5u l=0.4u ng=2 ad=0.95p as=1.7p pd=5.76u ps=11.4u

* LO SOURCE
* 0 dBm available from 50 ohm
vlo src 0 dc 0 ac 1 sin(0 0.632 5.8g)
rlo src lo 50

* DEVICE UNDER TEST
xbalun lo lop lon gbp gbn lom vdda 0 balun
xtrim lom trim0 trim1 trim2 trim3 vdda 0 trim_bank
xbias gbp gbn vgb hold bias_en vdda 0 lo_bias

* QUAD LOAD
* RF halves of the 100 ohm source; each IF node sees the TIA input as 2 pF to VSS with its DC path to VCM.
* The core's wire load on each gate net takes about 5 % off the swing.
cwlop lop 0 8f
cwlon lon 0 8f
rrfp vcm rfp 50
rrfn vcm rfn 50
xquad rfp rfn lop lon ifqp ifqn 0 quad
rifp vcm ifqp 1k
rifn vcm ifqn 1k
xcifp ifqp 0 cap_cmim w=36.5u l=36.5u
xcifn ifqn 0 cap_cmim w=36.5u l=36.5u
