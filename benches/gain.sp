Cedrel gain: DC gain from the pair's gates, loop closed at DC through a large inductor

* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias rail 0 {vdd}
ib rail ibias 1u
.param settle_high=0
.include benches/pins.inc
xbias ibias settle vb vbn vbp vbr vbrn settle_b vdd 0 cedrel_bias

* INPUTS
vin in_s 0 0.9
rinp in_s inp 1k
rinn in_s inn 1k

* CORE AND SECOND STAGE
* gp rests at vb and takes the test signal; gn follows out at DC and is held at AC
lgp vb gp 1e9
cgp gp drive 1
vdrive drive 0 dc 0 ac 1
lgn out gn 1e9
cgn gn 0 1
xcore inp inn vf vf gp gn out1 out vb vbn vbp vbr vbrn settle settle_b
+ trim_sign trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 vdd 0 cedrel_core
xstage2 out1 out vbn settle_b vdd 0 cedrel_stage2
cl out 0 2p

.control
set num_threads=1
ac dec 10 1 100
meas ac gain find vdb(out) at=10
echo "dc_gain_db = $&gain"
.endc
.end
