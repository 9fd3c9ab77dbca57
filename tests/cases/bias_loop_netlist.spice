* bias_gen
.subckt bias_gen refp refn ibias vcmi vcm thr_hi thr_lo vdd vss
xnreference control reference vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xngain mirror
+ Control vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrreference1 reference vss vss sky130_fd_pr__res_high_po_0p35 l=305
xccompensation1 control vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xpdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcontrol control mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout1 ibias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
cwire_control control vss 3f
.ends bias_gen
.subckt other a control vss
xn a control vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends other
