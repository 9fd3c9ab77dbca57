comparator trip points against the ladder's thresholds
* Both comparators see one input through the 1 kohm of the input mux, as in
* the converter. It ramps 96 mV around the lower threshold and then around
* the upper one, 1 mV per strobe, so the other comparator's decision is firm
* while one is near its trip point. Both thresholds come from bias_gen's
* ladder, so its error is in the trip points.

.param period=15n span=0.096 strobes=96

* SUPPLY, REFERENCE AND LADDER
vdd vdd 0 {vdd}
vrefp refp_src 0 1.3
vrefn refn_src 0 0.5
rrefp refp_src refp 50
rrefn refn_src refn 50
crefp refp 0 100p
crefn refn 0 100p
xbias refp refn ibias vcmi vcm thr_hi thr_lo vdd 0 bias_gen
vload ibias load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* STROBE
* evaluates for 6 ns from the middle of each period
vstrobe strobe_b 0 pulse({vdd} 0 {period/2} 0.2n 0.2n 6n {period})
xdrv_p clk strobe_b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_n clk strobe_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_clk clk 0 5f

* RAMP
.param ramp={strobes*period}
bramp vin_d 0 v = time < {ramp} ? -0.2 - {span/2} + {span}*time/{ramp} : 0.2 - {span/2} + {span}*(time - {ramp})/{ramp}
binp inp_src 0 v = 0.9 + v(vin_d)/2
binn inn_src 0 v = 0.9 - v(vin_d)/2
rinp inp_src cinp 1k
rinn inn_src cinn 1k

* COMPARATORS
xhi cinp cinn thr_hi thr_lo clk hi_out hi_out_b vdd 0 comparator
xlo cinp cinn thr_lo thr_hi clk lo_out lo_out_b vdd 0 comparator
cl_hi hi_out 0 10f
cl_lo lo_out 0 10f
.ic v(hi_out)=0 v(hi_out_b)={vdd} v(lo_out)=0 v(lo_out_b)={vdd}

.control
set num_threads=1
save clk vin_d hi_out lo_out thr_hi thr_lo
tran 0.1n 2880n 0 1n
let thr_diff = v(thr_hi) - v(thr_lo)
meas tran ladder_v avg thr_diff from=100n to=2880n
linearize clk vin_d hi_out lo_out
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata comparators.txt clk vin_d hi_out lo_out
echo "comparators done"
.endc
.end
