* Cedrel input network: QFG pair, averager and trim
* vf and vfb, the averager's output and its feedback return, are joined by the level above;
* they and the gates are ports so that benches reach them on the drawn core

.subckt cedrel_core inp inn vf vfb gp gn out1 rfb vb vbn vbp vbr vbrn settle settle_b
+ trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 vdd vss

* PAIR
xpair inp inn vf gp gn out1 vb vbn vbr vbrn rfb settle_b vdd vss cedrel_pair

* AVERAGER
xavg inp inn vf vfb vbp vb vbr settle settle_b vdd vss cedrel_avg

* TRIM
xtrim gp gn vf vb vbr trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
+ settle settle_b vdd vss cedrel_trim

.ends cedrel_core
