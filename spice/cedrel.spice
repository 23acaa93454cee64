* Cedrel macro

.subckt cedrel vdd vss inp inn out ibias settle
+ trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0

xcore inp inn vf vf gp gn out1 out vb vbn vbp vbr vbrn settle settle_b
+ trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 vdd vss cedrel_core

* SECOND STAGE
xstage2 out1 out vbn settle_b vdd vss cedrel_stage2

* BIAS
xbias ibias settle vb vbn vbp vbr vbrn settle_b vdd vss cedrel_bias

.ends cedrel
