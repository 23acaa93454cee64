* Cedrel input network: QFG pair, averager and trim

.subckt cedrel_core inp inn out1 rfb vb vbn vbp vbr vbrn settle settle_b
+ trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 vdd vss

* PAIR
xpair inp inn vf gp gn out1 vb vbn vbr vbrn rfb settle settle_b vdd vss cedrel_pair

* AVERAGER
* The feedback return vfb is a pin of its own so that the averager bench can open the loop
xavg inp inn vf vf vbp vb vbr settle settle_b vdd vss cedrel_avg

* TRIM
xtrim gp gn vf vb vbr trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0
+ settle settle_b vdd vss cedrel_trim

.ends cedrel_core
