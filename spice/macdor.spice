* macdor: downconverter core with its wake-up sequencer
.subckt macdor RFP RFN LO IFP IFN TRIM0 TRIM1 TRIM2 TRIM3 HOLD PD CLK READY VDDA VDDD VSS
xcore RFP RFN LO IFP IFN TRIM0 TRIM1 TRIM2 TRIM3 HOLD BIAS_EN IF_RST_N VDDA VSS core
xseq PD CLK BIAS_EN IF_RST_N READY VDDD VSS seq

* WIRE LOAD ESTIMATE
* Enables run about 150 um from the sequencer to the analog blocks
cwbias BIAS_EN VSS 15f
cwrstn IF_RST_N VSS 15f
.ends macdor

