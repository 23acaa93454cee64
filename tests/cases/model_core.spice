* A cut-down extracted core for the model's drawing reader: two units of C, four of 2C and a
* two-unit trim array on each gate, and one finger of each pair and mirror device
.subckt cedrel_core inp inn vf vfb gp gn out1 rfb vb vbn vbp vbr vbrn settle settle_b trim_sign
+ trim_mag5 trim_mag4 trim_mag3 trim_mag2 trim_mag1 trim_mag0 vdd vss
X0 gp inp sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X1 gp inp sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X2 gn inn sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X3 inn gn sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X4 gp vf sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X5 gp vf sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X6 vf gp sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X7 gp vf sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X8 gn vf sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X9 gn vf sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X10 gn vf sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X11 gn vf sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X12 gp xtrim_xp sky130_fd_pr__cap_mim_m3_1 l=9.15 w=9.15
X13 xtrim_xp xtrim_bp64 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X14 xtrim_xp xtrim_bp1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X15 gn xtrim_xn sky130_fd_pr__cap_mim_m3_1 l=9.15 w=9.15
X16 xtrim_xn xtrim_bn64 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X17 xtrim_xn net_1 sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X18 vss vss sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X19 xpair_tail gp xpair_dn vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X20 out1 gn xpair_tail vss sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=2
X21 xpair_dn xpair_dn vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
X22 vdd xpair_dn out1 vdd sky130_fd_pr__pfet_01v8_lvt ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=1
.ends cedrel_core
