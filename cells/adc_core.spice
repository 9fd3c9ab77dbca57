.subckt adc_core vinp vinn refp refn clk conv_o conv_e clr mux cmp_hi cmp_lo vdd vss

* BIAS AND REFERENCE TAPS
xbias refp refn ibias vcmi vcm thr_hi thr_lo vdd vss bias_gen

* RESIDUE AMPLIFIER
* The positive side's summing node drives the inverting input while the
* chopper is straight. The common-mode feedback senses the amplifier's own
* outputs, whose common mode the chopper does not change.
xamp inb ina oa ob cmc vbcm ibias vdd vss residue_amp
xcmfb oa ob cmc vcm vbcm ph1 ph1b ph2 ph2b vdd vss cmfb
xchop sump sumn ina inb outp outn oa ob ch_s ch_s_b ch_x ch_x_b vdd vss chopper

* MDAC
xcaps ta_p sa_p fa_p ta_n sa_n fa_n tb_p sb_p fb_p tb_n sb_n fb_n vss cap_array
xswitch vinp vinn outp outn sump sumn refp refn vcmi vcm cinp cinn
+ ta_p sa_p fa_p ta_n sa_n fa_n tb_p sb_p fb_p tb_n sb_n fb_n
+ a_vin a_vin_b a_topv a_topv_b a_out a_out_b a_cf a_cf_b a_top a_top_b a_dp a_dp_b a_dn a_dn_b a_dz a_dz_b
+ b_topv b_topv_b b_out b_out_b b_cf b_cf_b b_top b_top_b b_dp b_dp_b b_dn b_dn_b b_dz b_dz_b b_cfz b_cfz_b
+ m_vin m_vin_b m_out m_out_b vdd vss mdac_switches

* SUB-ADC
xcmphi cinp cinn thr_hi thr_lo cmp_clk cmp_hi hi_b vdd vss comparator
xcmplo cinp cinn thr_lo thr_hi cmp_clk cmp_lo lo_b vdd vss comparator

* PHASES AND SWITCH DRIVERS
xphase clk conv_o conv_e clr mux cmp_hi cmp_lo
+ a_vin a_vin_b a_topv a_topv_b a_out a_out_b a_cf a_cf_b a_top a_top_b a_dp a_dp_b a_dn a_dn_b a_dz a_dz_b
+ b_topv b_topv_b b_out b_out_b b_cf b_cf_b b_top b_top_b b_dp b_dp_b b_dn b_dn_b b_dz b_dz_b b_cfz b_cfz_b
+ m_vin m_vin_b m_out m_out_b ch_s ch_s_b ch_x ch_x_b cmp_clk ph1 ph1b ph2 ph2b vdd vss phase_gen
.ends adc_core
