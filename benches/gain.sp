Cedrel gain: DC gain from the pair's gates, loop closed at DC through a large inductor
* SUPPLY AND BIAS
vdd vdd 0 {vdd}
vbias rail 0 {vdd}
ib rail ibias 1u
vsettle settle 0 0
xbias ibias settle vb vbn vbp vbr vbrn settle_b vdd 0 cedrel_bias

* PAIR AND SECOND STAGE
* gp rests at vb and takes the test signal; gn follows out at DC and is held at AC
vin in 0 0.9
vvf vf 0 0.5
lgp vb gp 1e9
cgp gp drive 1
vdrive drive 0 dc 0 ac 1
lgn out gn 1e9
cgn gn 0 1
xpair in in vf gp gn out1 vb vbn vbr vbrn out settle settle_b vdd 0 cedrel_pair
xstage2 out1 out vbn settle_b vdd 0 cedrel_stage2
cl out 0 2p

.control
set num_threads=1
ac dec 10 1 100
meas ac gain find vdb(out) at=10
echo "dc_gain_db = $&gain"
.endc
.end
