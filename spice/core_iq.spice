* core_iq: both channels of the quadrature pair on one RF input
.subckt core_iq RFP RFN LO IFIP IFIN IFQP IFQN TRIM0 TRIM1 TRIM2 TRIM3 IQTRIM0 IQTRIM1 IQTRIM2 IQTRIM3
+ HOLD BIAS_EN IF_RST_N VDDA VSS

* LO NETWORK
xquadrature LO LOI LOQ LOT VSS quadrature
xiqtrim LOT IQTRIM0 IQTRIM1 IQTRIM2 IQTRIM3 VDDA VSS trim_bank

* I LO PATH
xbalun_i LOI LOPI LONI GBPI GBNI LOMI VDDA VSS balun
xtrim_i LOMI TRIM0 TRIM1 TRIM2 TRIM3 VDDA VSS trim_bank
xlobias_i GBPI GBNI VGB HOLD BIAS_EN VDDA VSS lo_bias

* Q LO PATH
xbalun_q LOQ LOPQ LONQ GBPQ GBNQ LOMQ VDDA VSS balun
xtrim_q LOMQ TRIM0 TRIM1 TRIM2 TRIM3 VDDA VSS trim_bank
xlobias_q GBPQ GBNQ VGB HOLD BIAS_EN VDDA VSS lo_bias

* RINGS
xquad_i RFP RFN LOPI LONI RINGIP RINGIN VSS quad
xquad_q RFP RFN LOPQ LONQ RINGQP RINGQN VSS quad

* RF COMMON MODE
xrrfp RFP VCM VSS rhigh w=0.5u l=155u b=0
xrrfn RFN VCM VSS rhigh w=0.5u l=155u b=0

* IF AMPLIFIERS
* Only the I TIA's input loop holds the common DC node of the four TIA inputs
xtia_i RINGIP RINGIN IFIP IFIN VCM IBIASI BIAS_EN IF_RST_N VDDA VSS tia
xtia_q RINGQP RINGQN IFQP IFQN VCM IBIASQ BIAS_EN IF_RST_N VDDA VSS tia_follower

* BIAS
xbias BIAS_EN IBIASI IBIASQ VCM VGB VDDA VSS bias_pair

* WIRE LOAD ESTIMATE
* The LO network sits between the two baluns, about 100 um from each; the RF pins reach both rings
cwloi LOI VSS 10f
cwloq LOQ VSS 10f
cwlopi LOPI VSS 8f
cwloni LONI VSS 8f
cwlopq LOPQ VSS 8f
cwlonq LONQ VSS 8f
cwrfp RFP VSS 10f
cwrfn RFN VSS 10f
cwringip RINGIP VSS 5f
cwringin RINGIN VSS 5f
cwringqp RINGQP VSS 5f
cwringqn RINGQN VSS 5f
cwifip IFIP VSS 10f
cwifin IFIN VSS 10f
cwifqp IFQP VSS 10f
cwifqn IFQN VSS 10f
cwvcm VCM VSS 20f
cwvgb VGB VSS 12f
cwibiasi IBIASI VSS 5f
.ends core_iq
