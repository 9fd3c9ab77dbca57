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

.ends cap_array
