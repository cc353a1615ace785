* core: every analog block of the downconverter
.subckt core RFP RFN LO IFP IFN TRIM0 TRIM1 TRIM2 TRIM3 HOLD BIAS_EN IF_RST_N VDDA VSS

* LO PATH
xbalun LO LOP LON GBP GBN LOM VDDA VSS balun
xtrim LOM TRIM0 TRIM1 TRIM2 TRIM3 VDDA VSS trim_bank
xlobias GBP GBN VGB HOLD BIAS_EN VDDA VSS lo_bias

* RING
xquad RFP RFN LOP LON IFQP IFQN VSS quad

* RF COMMON MODE
* About 500 kohm each, so the RF pins sit at VCM in power-down too. While the TIA is in reset its
* inputs sit at the output CMFB's level, and 50 kohm here let that offset pull VCM out of its 1 % band
xrrfp RFP VCM VSS rhigh w=0.5u l=155u b=0
xrrfn RFN VCM VSS rhigh w=0.5u l=155u b=0

* IF AMPLIFIER
xtia IFQP IFQN IFP IFN VCM IBIAS BIAS_EN IF_RST_N VDDA VSS tia

* BIAS
xbias BIAS_EN IBIAS VCM VGB VDDA VSS bias

* WIRE LOAD ESTIMATE
* Block-to-block routes of 30 to 100 um at about 0.1 fF/um
cwlop LOP VSS 8f
cwlon LON VSS 8f
cwifqp IFQP VSS 5f
cwifqn IFQN VSS 5f
cwifp IFP VSS 10f
cwifn IFN VSS 10f
cwvcm VCM VSS 10f
cwvgb VGB VSS 6f
cwibias IBIAS VSS 5f
.ends core
