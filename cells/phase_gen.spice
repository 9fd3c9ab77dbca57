.subckt phase_gen clk conv_o conv_e clr mux hi lo
+ a_vin a_vin_b a_topv a_topv_b a_out a_out_b a_cf a_cf_b a_top a_top_b a_dp a_dp_b a_dn a_dn_b a_dz a_dz_b
+ b_topv b_topv_b b_out b_out_b b_cf b_cf_b b_top b_top_b b_dp b_dp_b b_dn b_dn_b b_dz b_dz_b b_cfz b_cfz_b
+ m_vin m_vin_b m_out m_out_b ch_s ch_s_b ch_x ch_x_b cmp_clk ph1 ph1b ph2 ph2b vdd vss

* NON-OVERLAPPING PHASES
* Each NOR output passes a buffer (early phase) and then a slow chain of
* long-channel inverters (late phase). The early phase therefore falls one
* chain delay before the late one, and the other NOR only releases after
* the late phase and a second chain, which sets the non-overlap.
xclkin clk clkb vdd vss phase_gen_inv wn=1 wp=2
xclkbuf clkb clkd vdd vss phase_gen_inv wn=1 wp=2

xnor1 clkb ph2d n1 vdd vss phase_gen_nor2
xe1a n1 e1b vdd vss phase_gen_inv wn=0.84 wp=1.68
xe1b e1b ph1e vdd vss phase_gen_inv wn=1 wp=2
xd1 ph1e ph1i vdd vss phase_gen_chain
xl1a ph1i ph1b vdd vss phase_gen_inv wn=1 wp=2
xl1b ph1b ph1 vdd vss phase_gen_inv wn=1 wp=2
xf1 ph1 ph1d vdd vss phase_gen_chain

xnor2 clkd ph1d n2 vdd vss phase_gen_nor2
xe2a n2 e2b vdd vss phase_gen_inv wn=0.84 wp=1.68
xe2b e2b ph2e vdd vss phase_gen_inv wn=1 wp=2
xd2 ph2e ph2i vdd vss phase_gen_chain
xl2a ph2i ph2b vdd vss phase_gen_inv wn=1 wp=2
xl2b ph2b ph2 vdd vss phase_gen_inv wn=1 wp=2
xf2 ph2 ph2d vdd vss phase_gen_chain

* COMPARATOR STROBE
* High while both late phases are low, delayed by two slow stages. It comes
* after the sampling top plate has opened and after the amplifying set has
* left the summing nodes, so the comparators' kickback reaches neither the
* sampled residue nor the charge that the next set inherits, and before the
* input mux opens on phNx.
xstrobe ph1 ph2 strobe vdd vss phase_gen_nor2
xstra strobe strobe_a vdd vss phase_gen_slow
xstrb strobe_a strobe_d vdd vss phase_gen_slow
xstrc strobe_d strobe_i vdd vss phase_gen_inv wn=0.42 wp=0.84
xstrd strobe_i cmp_clk vdd vss phase_gen_inv wn=1 wp=2

* LEVEL INPUTS
* Buffers after the bridges, then latches that hold each level through
* the phase it gates: odd-phase levels pass only while ph2 is high and
* even-phase levels only while ph1 is high, so a controller level that
* arrives early can never reach a switch before the previous phase ends.
xico1 conv_o conv_o_b vdd vss phase_gen_inv wn=0.42 wp=0.84
xico2 conv_o_b conv_o_d vdd vss phase_gen_inv wn=0.42 wp=0.84
xice1 conv_e conv_e_b vdd vss phase_gen_inv wn=0.42 wp=0.84
xice2 conv_e_b conv_e_d vdd vss phase_gen_inv wn=0.42 wp=0.84
xicl1 clr clr_b vdd vss phase_gen_inv wn=0.42 wp=0.84
xicl2 clr_b clr_d vdd vss phase_gen_inv wn=0.42 wp=0.84
xim1 mux mux_b vdd vss phase_gen_inv wn=0.42 wp=0.84
xim2 mux_b mux_d vdd vss phase_gen_inv wn=0.42 wp=0.84

xlo conv_o_d ph2 ph2b lo_q lo_qb vdd vss phase_gen_latch
xle conv_e_d ph1 ph1b le_q le_qb vdd vss phase_gen_latch
xlc clr_d ph1 ph1b lc_q lc_qb vdd vss phase_gen_latch
xlm mux_d ph1 ph1b lm_q lm_qb vdd vss phase_gen_latch

* DAC SELECTION LATCHES
* A set's decision follows the comparators only while its own early phase
* is high, and holds once that phase falls. The strobe that ends the phase
* then cannot move the DAC of the set that is still amplifying.
xhA hi ph1e e1b ha_q ha_qb vdd vss phase_gen_latch
xlA lo ph1e e1b la_q la_qb vdd vss phase_gen_latch
xhB hi ph2e e2b hb_q hb_qb vdd vss phase_gen_latch
xlB lo ph2e e2b lb_q lb_qb vdd vss phase_gen_latch

* RELEASE DELAYS
* phNx rises with phN and falls five slow stages after it. The amplifying
* set's DAC and Cf switches, the sampling set's bottom-plate switches and the
* comparator input mux open on phNx, after the amplifying set's top plates
* and the chopper have left the summing nodes on phN. Released together, their
* kicks reached the summing nodes as these were isolated, and the next set
* inherited that charge as a static error of 2 to 3 mV.
xt1a ph1 t1a vdd vss phase_gen_slow
xt1b t1a t1b vdd vss phase_gen_slow
xt1c t1b t1c vdd vss phase_gen_slow
xt1d t1c t1d vdd vss phase_gen_slow
xt1e t1d t1e vdd vss phase_gen_slow
xt1x ph1b t1e ph1x vdd vss phase_gen_nand2
xt1i ph1x ph1x_b vdd vss phase_gen_inv wn=0.42 wp=0.84
xt2a ph2 t2a vdd vss phase_gen_slow
xt2b t2a t2b vdd vss phase_gen_slow
xt2c t2b t2c vdd vss phase_gen_slow
xt2d t2c t2d vdd vss phase_gen_slow
xt2e t2d t2e vdd vss phase_gen_slow
xt2x ph2b t2e ph2x vdd vss phase_gen_nand2

* PHASE AND LEVEL TERMS
* kN_b is low while its phase and level are both high
xk1 ph1 lo_q k1_b vdd vss phase_gen_nand2
xk2 ph1 lo_qb k2_b vdd vss phase_gen_nand2
xk3 ph2 le_q k3_b vdd vss phase_gen_nand2
xk4 ph2 le_qb k4_b vdd vss phase_gen_nand2
xk5 ph2 lc_qb k5_b vdd vss phase_gen_nand2
xk6 ph2 lc_q k6_b vdd vss phase_gen_nand2
xk7 ph2e ph2e_b vdd vss phase_gen_inv wn=0.42 wp=0.84
xk8 ph1e lo_q k8_b vdd vss phase_gen_nand2
xk9 ph2e lc_q k9_b vdd vss phase_gen_nand2
xk10 ph2x lm_q k10_b vdd vss phase_gen_nand2
xk11 ph2x lm_qb k11_b vdd vss phase_gen_nand2
xk1x ph1x lo_q k1x_b vdd vss phase_gen_nand2
xk3x ph2x le_q k3x_b vdd vss phase_gen_nand2
xk5x ph2x lc_qb k5x_b vdd vss phase_gen_nand2

* SET A ENABLES
xga1 k2_b k4_b a_vin_en vdd vss phase_gen_nand2
xga2 k2_b ph2e_b a_topv_en vdd vss phase_gen_nand2
xga3 k3x_b a_out_en vdd vss phase_gen_inv wn=0.42 wp=0.84
xga4 k1x_b k3x_b a_cf_en vdd vss phase_gen_nand2
xga5 k1_b a_top_en vdd vss phase_gen_inv wn=0.42 wp=0.84
xga6 ph1x lo_q ha_q a_dp_enb vdd vss phase_gen_nand3
xga6i a_dp_enb a_dp_en vdd vss phase_gen_inv wn=0.42 wp=0.84
xga7 ph1x lo_q la_qb a_dn_enb vdd vss phase_gen_nand3
xga7i a_dn_enb a_dn_en vdd vss phase_gen_inv wn=0.42 wp=0.84
xga8 k1x_b ha_q la_qb a_dz_en vdd vss phase_gen_nor3

* SET B ENABLES
* In hold, Cs and Cf both return the output to the summing node, so that the
* held set has a defined common mode and draws nothing from vcm.
xgb1 k8_b k9_b b_topv_en vdd vss phase_gen_nand2
xgb2h ph2 le_qb lc_qb hold2_b vdd vss phase_gen_nand3
xgb2 ph1x_b hold2_b b_out_en vdd vss phase_gen_nand2
xgb3 ph1x_b k5x_b b_cf_en vdd vss phase_gen_nand2
xgb4 k2_b k5_b b_top_en vdd vss phase_gen_nand2
xgb5 ph2x le_q hb_q b_dp_enb vdd vss phase_gen_nand3
xgb5i b_dp_enb b_dp_en vdd vss phase_gen_inv wn=0.42 wp=0.84
xgb6 ph2x le_q lb_qb b_dn_enb vdd vss phase_gen_nand3
xgb6i b_dn_enb b_dn_en vdd vss phase_gen_inv wn=0.42 wp=0.84
xgb7 k3x_b hb_q lb_qb b_dz_amp vdd vss phase_gen_nor3
xgb7i b_dz_amp b_dz_amp_b vdd vss phase_gen_inv wn=0.42 wp=0.84
xgb8 b_dz_amp_b k6_b b_dz_en vdd vss phase_gen_nand2
xgb9 k6_b b_cfz_en vdd vss phase_gen_inv wn=0.42 wp=0.84

* COMPARATOR MUX ENABLES
xgm1 k10_b m_vin_en vdd vss phase_gen_inv wn=0.42 wp=0.84
xgm2 ph1x_b k11_b m_out_en vdd vss phase_gen_nand2

* CHOPPER ENABLES
* The amplifier is straight for the first amplification (P13) and crossed
* for all later ones (P14 to P21), so the offset of the first residue is
* taken back by the rest: +1/2 - 1/4 - 1/8 ... - 1/512 of it reaches the
* code. Even phases cross with conv_e's latch. Odd phases cross where the
* even phase before them did, through a latch open only while ph2 is high,
* whose input moves only while ph1 is high.
xlx le_q ph2 ph2b lx_q lx_qb vdd vss phase_gen_latch
xk12 ph1 lx_qb k12_b vdd vss phase_gen_nand2
xk13 ph1 lx_q k13_b vdd vss phase_gen_nand2
xgc1 k12_b k4_b ch_s_en vdd vss phase_gen_nand2
xgc2 k13_b k3_b ch_x_en vdd vss phase_gen_nand2

* SWITCH DRIVERS
* Lines of bootstrapped switches get the damped driver. The tgate and
* top-plate lines keep sharp edges, because the sampling instants and the
* strobe's order against the top plates hang on them.
xda1 a_vin_en a_vin a_vin_b vdd vss phase_gen_tgate_driver
xda2 a_topv_en a_topv a_topv_b vdd vss phase_gen_tgate_driver
xda3 a_out_en a_out a_out_b vdd vss phase_gen_driver
xda4 a_cf_en a_cf a_cf_b vdd vss phase_gen_driver
xda5 a_top_en a_top a_top_b vdd vss phase_gen_tgate_driver
xda6 a_dp_en a_dp a_dp_b vdd vss phase_gen_tgate_driver
xda7 a_dn_en a_dn a_dn_b vdd vss phase_gen_tgate_driver
xda8 a_dz_en a_dz a_dz_b vdd vss phase_gen_driver
xdb1 b_topv_en b_topv b_topv_b vdd vss phase_gen_tgate_driver
xdb2 b_out_en b_out b_out_b vdd vss phase_gen_driver
xdb3 b_cf_en b_cf b_cf_b vdd vss phase_gen_driver
xdb4 b_top_en b_top b_top_b vdd vss phase_gen_tgate_driver
xdb5 b_dp_en b_dp b_dp_b vdd vss phase_gen_tgate_driver
xdb6 b_dn_en b_dn b_dn_b vdd vss phase_gen_tgate_driver
xdb7 b_dz_en b_dz b_dz_b vdd vss phase_gen_driver
xdb8 b_cfz_en b_cfz b_cfz_b vdd vss phase_gen_driver
xdm1 m_vin_en m_vin m_vin_b vdd vss phase_gen_tgate_driver
xdm2 m_out_en m_out m_out_b vdd vss phase_gen_tgate_driver
xdc1 ch_s_en ch_s ch_s_b vdd vss phase_gen_driver
xdc2 ch_x_en ch_x ch_x_b vdd vss phase_gen_driver

* WIRING ESTIMATE
* switch lines run the length of the capacitor array
cwa1 a_vin vss 5f
cwa2 a_topv vss 5f
cwa3 a_out vss 5f
cwa4 a_cf vss 5f
cwa5 a_top vss 5f
cwa6 a_dp vss 5f
cwa7 a_dn vss 5f
cwa8 a_dz vss 5f
cwb1 b_topv vss 5f
cwb2 b_out vss 5f
cwb3 b_cf vss 5f
cwb4 b_top vss 5f
cwb5 b_dp vss 5f
cwb6 b_dn vss 5f
cwb7 b_dz vss 5f
cwb8 b_cfz vss 5f
cwc1 ch_s vss 3f
cwc2 ch_x vss 3f
.ends phase_gen

.subckt phase_gen_inv in out vdd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={wn*0.29} as={wn*0.29} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={wp*0.29} as={wp*0.29} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends phase_gen_inv

* long channels, about 0.5 ns a stage at typical
.subckt phase_gen_slow in out vdd vss
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends phase_gen_slow

.subckt phase_gen_chain in out vdd vss
x1 in s1 vdd vss phase_gen_slow
x2 s1 s2 vdd vss phase_gen_slow
x3 s2 s3 vdd vss phase_gen_slow
x4 s3 out vdd vss phase_gen_slow
.ends phase_gen_chain

.subckt phase_gen_nand2 a b y vdd vss
xna y a m vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnb m b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends phase_gen_nand2

.subckt phase_gen_nand3 a b c y vdd vss
xna y a m1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends phase_gen_nand3

.subckt phase_gen_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
xpb y b m vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
.ends phase_gen_nor2

.subckt phase_gen_nor3 a b c y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
xpc y c m2 vdd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
.ends phase_gen_nor3

* static latch, transparent while g is high
.subckt phase_gen_latch d g gb q qb vdd vss
xnin d g store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpin d gb store vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinv1 store qb vdd vss phase_gen_inv wn=0.42 wp=0.84
xinv2 qb q vdd vss phase_gen_inv wn=0.42 wp=0.84
* weak keeper, so the input gate overrides it while open
xnfb q gb store vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpfb q g store vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends phase_gen_latch

* enable in, true and complement lines out
.subckt phase_gen_tgate_driver en line line_b vdd vss
x1 en line_b vdd vss phase_gen_inv wn=1 wp=2
x2 line_b line vdd vss phase_gen_inv wn=2 wp=4
.ends phase_gen_tgate_driver

* enable in, true and complement lines out, for bootstrapped switches
* The MIM loads slow the edges to 0.3 to 1.1 ns at 1.98 V and hold each
* inverter's feedthrough to about 6 mV past its rail. A weaker x1 took 3 mV
* more off the switch's stress, but a_cf then no longer fell after P13 in
* phase_order at tt and slow_cold.
.subckt phase_gen_driver en line line_b vdd vss
x1 en line_b vdd vss phase_gen_inv wn=1 wp=2
x2 line_b line vdd vss phase_gen_inv wn=2 wp=4
xdampb line_b vss sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5 $ about 150 fF
xdamp line vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 100 fF
.ends phase_gen_driver
