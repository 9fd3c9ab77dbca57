supply power of each block in mdac_step's sequence
* adc_core's blocks are instantiated here as in adc_core.spice, each on its
* own supply branch, and run mdac_step's three short conversions with the
* controller's levels typed in.
.include $ROOT/cells/mdac_switches.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option reltol=1e-4
* sparse, because KLU finds no operating point with the blocks on their own supply branches

.param tper=416.6667n t0=200n
.param vin1=0.79 vin2=-0.79 vin3=0.19

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefp refp_src 0 1.3
vrefn refn_src 0 0.5
rrefp refp_src refp_dec 50
rrefn refn_src refn_dec 50
vsrefp refp_dec refp 0
vsrefn refn_dec refn 0
crefp refp_dec 0 100p
crefn refn_dec 0 100p

* INPUT THROUGH THE CHANNEL MULTIPLEXER
* Each input changes early in the clear phase, while set A tracks.
vinp vinp_src 0 pwl(0 {0.9+vin1/2}
+ {t0+3.5*tper+10n} {0.9+vin1/2} {t0+3.5*tper+12n} {0.9+vin2/2}
+ {t0+6.5*tper+10n} {0.9+vin2/2} {t0+6.5*tper+12n} {0.9+vin3/2})
vinn vinn_src 0 pwl(0 {0.9-vin1/2}
+ {t0+3.5*tper+10n} {0.9-vin1/2} {t0+3.5*tper+12n} {0.9-vin2/2}
+ {t0+6.5*tper+10n} {0.9-vin2/2} {t0+6.5*tper+12n} {0.9-vin3/2})
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

* CLOCK
* rises at t0 + n tper, the start of each odd phase
vddbench vddb 0 {vdd}
vclk clk_src 0 pulse({vdd} 0 {t0} 1n 1n {tper/2-1n} {tper})
xclkbuf clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__inv_4

* CONTROLLER LEVELS
* As the controller sets them, 0.1 ns after the clock edge half a cycle
* ahead of the phase they gate. Cycle n starts at t0 + n tper. Cycle 0 is
* P21 and P22 (clr), cycle 1 P11 and P12 (mux), cycle 2 P13 and P14, cycle 3
* P15 and a clear in place of P16. Cycles 4 to 6 and 7 to 9 repeat 1 to 3.
vclr clr 0 pwl(0 0 {t0+0.1n} 0 {t0+0.2n} {vdd} {t0+tper+0.1n} {vdd} {t0+tper+0.2n} 0
+ {t0+3*tper+0.1n} 0 {t0+3*tper+0.2n} {vdd} {t0+4*tper+0.1n} {vdd} {t0+4*tper+0.2n} 0
+ {t0+6*tper+0.1n} 0 {t0+6*tper+0.2n} {vdd} {t0+7*tper+0.1n} {vdd} {t0+7*tper+0.2n} 0)
vmux mux 0 pwl(0 0 {t0+tper+0.1n} 0 {t0+tper+0.2n} {vdd} {t0+2*tper+0.1n} {vdd} {t0+2*tper+0.2n} 0
+ {t0+4*tper+0.1n} 0 {t0+4*tper+0.2n} {vdd} {t0+5*tper+0.1n} {vdd} {t0+5*tper+0.2n} 0
+ {t0+7*tper+0.1n} 0 {t0+7*tper+0.2n} {vdd} {t0+8*tper+0.1n} {vdd} {t0+8*tper+0.2n} 0)
vconvo conv_o 0 pwl(0 0 {t0+1.5*tper+0.1n} 0 {t0+1.5*tper+0.2n} {vdd} {t0+3.5*tper+0.1n} {vdd} {t0+3.5*tper+0.2n} 0
+ {t0+4.5*tper+0.1n} 0 {t0+4.5*tper+0.2n} {vdd} {t0+6.5*tper+0.1n} {vdd} {t0+6.5*tper+0.2n} 0
+ {t0+7.5*tper+0.1n} 0 {t0+7.5*tper+0.2n} {vdd} {t0+9.5*tper+0.1n} {vdd} {t0+9.5*tper+0.2n} 0)
vconve conv_e 0 pwl(0 0 {t0+2*tper+0.1n} 0 {t0+2*tper+0.2n} {vdd} {t0+3*tper+0.1n} {vdd} {t0+3*tper+0.2n} 0
+ {t0+5*tper+0.1n} 0 {t0+5*tper+0.2n} {vdd} {t0+6*tper+0.1n} {vdd} {t0+6*tper+0.2n} 0
+ {t0+8*tper+0.1n} 0 {t0+8*tper+0.2n} {vdd} {t0+9*tper+0.1n} {vdd} {t0+9*tper+0.2n} 0)

* SUPPLY BRANCHES
vsbias vdd vdd_bias 0
vsamp vdd vdd_amp 0
vscmfb vdd vdd_cmfb 0
vschop vdd vdd_chop 0
vsswitch vdd vdd_switch 0
vscmp vdd vdd_cmp 0
vsphase vdd vdd_phase 0

* CONVERTER, AS IN ADC_CORE
xbias refp refn ibias vcmi vcm thr_hi thr_lo vdd_bias 0 bias_gen
xamp inb ina oa ob cmc vbcm ibias vdd_amp 0 residue_amp
xcmfb oa ob cmc vcm vbcm ph1 ph1b ph2 ph2b vdd_cmfb 0 cmfb
xchop sump sumn ina inb outp outn oa ob ch_s ch_s_b ch_x ch_x_b vdd_chop 0 chopper
xcaps ta_p sa_p fa_p ta_n sa_n fa_n tb_p sb_p fb_p tb_n sb_n fb_n 0 cap_array
xswitch vinp vinn outp outn sump sumn refp refn vcmi vcm cinp cinn
+ ta_p sa_p fa_p ta_n sa_n fa_n tb_p sb_p fb_p tb_n sb_n fb_n
+ a_vin a_vin_b a_topv a_topv_b a_out a_out_b a_cf a_cf_b a_top a_top_b a_dp a_dp_b a_dn a_dn_b a_dz a_dz_b
+ b_topv b_topv_b b_out b_out_b b_cf b_cf_b b_top b_top_b b_dp b_dp_b b_dn b_dn_b b_dz b_dz_b b_cfz b_cfz_b
+ m_vin m_vin_b m_out m_out_b vdd_switch 0 mdac_switches
xcmphi cinp cinn thr_hi thr_lo cmp_clk cmp_hi hi_b vdd_cmp 0 comparator
xcmplo cinp cinn thr_lo thr_hi cmp_clk cmp_lo lo_b vdd_cmp 0 comparator
xphase clk conv_o conv_e clr mux cmp_hi cmp_lo
+ a_vin a_vin_b a_topv a_topv_b a_out a_out_b a_cf a_cf_b a_top a_top_b a_dp a_dp_b a_dn a_dn_b a_dz a_dz_b
+ b_topv b_topv_b b_out b_out_b b_cf b_cf_b b_top b_top_b b_dp b_dp_b b_dn b_dn_b b_dz b_dz_b b_cfz b_cfz_b
+ m_vin m_vin_b m_out m_out_b ch_s ch_s_b ch_x ch_x_b cmp_clk ph1 ph1b ph2 ph2b vdd_phase 0 phase_gen
ccmphi cmp_hi 0 5f
ccmplo cmp_lo 0 5f

.control
set num_threads=1
save vdd refp refn vsbias#branch vsamp#branch vscmfb#branch vschop#branch vsswitch#branch vscmp#branch vsphase#branch vsrefp#branch vsrefn#branch
tran 0.1n 4180n 0 0.5n

* AVERAGES OVER CYCLES 1 TO 9
let supply = v(vdd)
foreach block bias amp cmfb chop switch cmp phase
  let branch_power = supply*vs{$block}#branch
  meas tran average avg branch_power from=616.667n to=3950n
  let microwatts = average*1e6
  echo "power_{$block}_uw = $&microwatts"
end
let reference_power = v(refp)*vsrefp#branch + v(refn)*vsrefn#branch
meas tran reference avg reference_power from=616.667n to=3950n
let reference_uw = reference*1e6
echo "power_reference_uw = $&reference_uw"
.endc
.end
