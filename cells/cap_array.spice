.subckt cap_array ta_p sa_p fa_p ta_n sa_n fa_n tb_p sb_p fb_p tb_n sb_n fb_n vss
* SET A
* 16 x 16 um units give 0.5 pF, large enough for 0.04% ratio sigma and for
* 99 uV of sampled kT/C with Cs + Cf = 1 pF per side
xcsap ta_p sa_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcfap ta_p fa_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcsan ta_n sa_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcfan ta_n fa_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* SET B
xcsbp tb_p sb_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcfbp tb_p fb_p sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcsbn tb_n sb_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16
xcfbn tb_n fb_n sky130_fd_pr__cap_mim_m3_1 w=16 l=16

* WIRING ESTIMATE
* Bottom plates (metal3) see about 8 fF each to the substrate, top plates
* about 4 fF of routing to their switches.
cpta ta_p vss 8f
cpta2 ta_n vss 8f
cptb tb_p vss 8f
cptb2 tb_n vss 8f
cpsap sa_p vss 8f
cpfap fa_p vss 8f
cpsan sa_n vss 8f
cpfan fa_n vss 8f
cpsbp sb_p vss 8f
cpfbp fb_p vss 8f
cpsbn sb_n vss 8f
cpfbn fb_n vss 8f
.ends cap_array
