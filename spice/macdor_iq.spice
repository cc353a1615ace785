* macdor_iq: the quadrature pair with its wake-up sequencer
.subckt macdor_iq RFP RFN LO IFIP IFIN IFQP IFQN TRIM0 TRIM1 TRIM2 TRIM3 IQTRIM0 IQTRIM1 IQTRIM2 IQTRIM3
+ HOLD PD CLK READY VDDA VDDD VSS
xcore RFP RFN LO IFIP IFIN IFQP IFQN TRIM0 TRIM1 TRIM2 TRIM3 IQTRIM0 IQTRIM1 IQTRIM2 IQTRIM3
+ HOLD BIAS_EN IF_RST_N VDDA VSS core_iq
xseq PD CLK BIAS_EN IF_RST_N READY VDDD VSS seq

* WIRE LOAD ESTIMATE
* Both channels take the enables, about 250 um from the sequencer
cwbias BIAS_EN VSS 25f
cwrstn IF_RST_N VSS 25f
.ends macdor_iq
