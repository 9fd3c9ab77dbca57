residue settling after full-scale steps in the MDAC
.include $ROOT/cells/mdac_switches.spice
.option reltol=1e-4

.param half=208.333n

* SUPPLY, REFERENCE AND INPUT
* vin is -0.4 V while set A tracks, then +0.8 V and -0.8 V for its two
* later samples (differential, through 1 kohm per side).
vdd vdd 0 {vdd}
vrefp refp_src 0 1.3
vrefn refn_src 0 0.5
rrefp refp_src refp 50
rrefn refn_src refn 50
crefp refp 0 100p
crefn refn 0 100p
vinp vinp_src 0 pwl(0 0.7 450n 0.7 460n 1.3 870n 1.3 880n 0.5)
vinn vinn_src 0 pwl(0 1.1 450n 1.1 460n 0.5 870n 0.5 880n 1.3)
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

* BIAS, AMPLIFIER, CHOPPER AND COMMON-MODE FEEDBACK
xbias refp refn ibias vcmi vcm thr_hi thr_lo vdd 0 bias_gen
xamp inb ina oa ob cmc vbcm ibias vdd 0 residue_amp
xcmfb oa ob cmc vcm vbcm ph1 ph1b ph2 ph2b vdd 0 cmfb
xchop sump sumn ina inb outp outn oa ob ch_s ch_s_b ch_x ch_x_b vdd 0 chopper
vph1 ph1 0 pulse({vdd} 0 {half-3n} 1n 1n {half+2n} {2*half})
vph1b ph1b 0 pulse(0 {vdd} {half-3n} 1n 1n {half+2n} {2*half})
vph2 ph2 0 pulse(0 {vdd} {half} 1n 1n {half-4n} {2*half})
vph2b ph2b 0 pulse({vdd} 0 {half} 1n 1n {half-4n} {2*half})

* SWITCHES AND CAPACITORS
xcap ta_p sa_p fa_p ta_n sa_n fa_n tb_p sb_p fb_p tb_n sb_n fb_n 0 cap_array
xsw vinp vinn outp outn sump sumn refp refn vcmi vcm cinp cinn
+ ta_p sa_p fa_p ta_n sa_n fa_n tb_p sb_p fb_p tb_n sb_n fb_n
+ a_vin a_vin_b a_topv a_topv_b a_out a_out_b a_cf a_cf_b a_top a_top_b a_dp a_dp_b a_dn a_dn_b a_dz a_dz_b
+ b_topv b_topv_b b_out b_out_b b_cf b_cf_b b_top b_top_b b_dp b_dp_b b_dn b_dn_b b_dz b_dz_b b_cfz b_cfz_b
+ m_vin m_vin_b m_out m_out_b vdd 0 mdac_switches

* COMPARATORS
* SR latches and idle tails start from nodesets
.nodeset v(cmphi)=0 v(cmphi_b)=1.6 v(cmplo)=0 v(cmplo_b)=1.6 v(xcmphi.tail)=0.35 v(xcmplo.tail)=0.35
xcmphi cinp cinn thr_hi thr_lo strobe cmphi cmphi_b vdd 0 comparator
xcmplo cinp cinn thr_lo thr_hi strobe cmplo cmplo_b vdd 0 comparator
vstrobe strobe 0 pulse(0 {vdd} {half-6n} 1n 1n 4n {half})

* SWITCH CONTROLS
* Phases of 208 ns from t = 0: set B is cleared, then holds d = 0 while set A
* tracks vin; A then amplifies with d = 0, +1 and -1 in the third, fifth and
* seventh phases, and B with d = -1 and +1 between them. Top-plate sampling
* switches and the amplifying set's DAC and Cf switches follow the early
* phases, which fall 3 ns before the others. The clear switches close at
* 20 ns, after their bootstrap capacitors have charged.
va_vin a_vin 0 pwl(0n {vdd} 413.666n {vdd} 414.666n 0 624.999n 0 625.999n {vdd} 830.332n {vdd} 831.332n 0 1041.66n 0 1042.66n {vdd} 1247n {vdd} 1248n 0)
va_vin_b a_vin_b 0 pwl(0n 0 413.666n 0 414.666n {vdd} 624.999n {vdd} 625.999n 0 830.332n 0 831.332n {vdd} 1041.66n {vdd} 1042.66n 0 1247n 0 1248n {vdd})
va_topv a_topv 0 pwl(0n {vdd} 410.666n {vdd} 411.666n 0 624.999n 0 625.999n {vdd} 827.332n {vdd} 828.332n 0 1041.66n 0 1042.66n {vdd} 1244n {vdd} 1245n 0)
va_topv_b a_topv_b 0 pwl(0n 0 410.666n 0 411.666n {vdd} 624.999n {vdd} 625.999n 0 827.332n 0 828.332n {vdd} 1041.66n {vdd} 1042.66n 0 1244n 0 1245n {vdd})
va_out a_out 0 0
va_out_b a_out_b 0 {vdd}
va_cf a_cf 0 pwl(0n 0 416.666n 0 417.666n {vdd} 618.999n {vdd} 619.999n 0 833.332n 0 834.332n {vdd} 1035.66n {vdd} 1036.66n 0 1250n 0 1251n {vdd} 1452.33n {vdd} 1453.33n 0)
va_cf_b a_cf_b 0 pwl(0n {vdd} 416.666n {vdd} 417.666n 0 618.999n 0 619.999n {vdd} 833.332n {vdd} 834.332n 0 1035.66n 0 1036.66n {vdd} 1250n {vdd} 1251n 0 1452.33n 0 1453.33n {vdd})
va_top a_top 0 pwl(0n 0 416.666n 0 417.666n {vdd} 621.999n {vdd} 622.999n 0 833.332n 0 834.332n {vdd} 1038.66n {vdd} 1039.66n 0 1250n 0 1251n {vdd} 1455.33n {vdd} 1456.33n 0)
va_top_b a_top_b 0 pwl(0n {vdd} 416.666n {vdd} 417.666n 0 621.999n 0 622.999n {vdd} 833.332n {vdd} 834.332n 0 1038.66n 0 1039.66n {vdd} 1250n {vdd} 1251n 0 1455.33n 0 1456.33n {vdd})
va_dp a_dp 0 pwl(0n 0 833.332n 0 834.332n {vdd} 1035.66n {vdd} 1036.66n 0)
va_dp_b a_dp_b 0 pwl(0n {vdd} 833.332n {vdd} 834.332n 0 1035.66n 0 1036.66n {vdd})
va_dn a_dn 0 pwl(0n 0 1250n 0 1251n {vdd} 1452.33n {vdd} 1453.33n 0)
va_dn_b a_dn_b 0 pwl(0n {vdd} 1250n {vdd} 1251n 0 1452.33n 0 1453.33n {vdd})
va_dz a_dz 0 pwl(0n 0 416.666n 0 417.666n {vdd} 618.999n {vdd} 619.999n 0)
va_dz_b a_dz_b 0 pwl(0n {vdd} 416.666n {vdd} 417.666n 0 618.999n 0 619.999n {vdd})
vb_topv b_topv 0 pwl(0n {vdd} 202.333n {vdd} 203.333n 0 416.666n 0 417.666n {vdd} 618.999n {vdd} 619.999n 0 833.332n 0 834.332n {vdd} 1035.66n {vdd} 1036.66n 0 1250n 0 1251n {vdd} 1452.33n {vdd} 1453.33n 0)
vb_topv_b b_topv_b 0 pwl(0n 0 202.333n 0 203.333n {vdd} 416.666n {vdd} 417.666n 0 618.999n 0 619.999n {vdd} 833.332n {vdd} 834.332n 0 1035.66n 0 1036.66n {vdd} 1250n {vdd} 1251n 0 1452.33n 0 1453.33n {vdd})
vb_out b_out 0 pwl(0n 0 416.666n 0 417.666n {vdd} 621.999n {vdd} 622.999n 0 833.332n 0 834.332n {vdd} 1038.66n {vdd} 1039.66n 0 1250n 0 1251n {vdd} 1455.33n {vdd} 1456.33n 0)
vb_out_b b_out_b 0 pwl(0n {vdd} 416.666n {vdd} 417.666n 0 621.999n 0 622.999n {vdd} 833.332n {vdd} 834.332n 0 1038.66n 0 1039.66n {vdd} 1250n {vdd} 1251n 0 1455.33n 0 1456.33n {vdd})
vb_cf b_cf 0 pwl(0n 0 208.333n 0 209.333n {vdd} 410.666n {vdd} 411.666n 0 416.666n 0 417.666n {vdd} 827.332n {vdd} 828.332n 0 833.332n 0 834.332n {vdd} 1244n {vdd} 1245n 0 1250n 0 1251n {vdd} 1455.33n {vdd} 1456.33n 0)
vb_cf_b b_cf_b 0 pwl(0n {vdd} 208.333n {vdd} 209.333n 0 410.666n 0 411.666n {vdd} 416.666n {vdd} 417.666n 0 827.332n 0 828.332n {vdd} 833.332n {vdd} 834.332n 0 1244n 0 1245n {vdd} 1250n {vdd} 1251n 0 1455.33n 0 1456.33n {vdd})
vb_top b_top 0 pwl(0n 0 208.333n 0 209.333n {vdd} 413.666n {vdd} 414.666n 0 624.999n 0 625.999n {vdd} 830.332n {vdd} 831.332n 0 1041.66n 0 1042.66n {vdd} 1247n {vdd} 1248n 0)
vb_top_b b_top_b 0 pwl(0n {vdd} 208.333n {vdd} 209.333n 0 413.666n 0 414.666n {vdd} 624.999n {vdd} 625.999n 0 830.332n 0 831.332n {vdd} 1041.66n {vdd} 1042.66n 0 1247n 0 1248n {vdd})
vb_dp b_dp 0 pwl(0n 0 1041.66n 0 1042.66n {vdd} 1244n {vdd} 1245n 0)
vb_dp_b b_dp_b 0 pwl(0n {vdd} 1041.66n {vdd} 1042.66n 0 1244n 0 1245n {vdd})
vb_dn b_dn 0 pwl(0n 0 624.999n 0 625.999n {vdd} 827.332n {vdd} 828.332n 0)
vb_dn_b b_dn_b 0 pwl(0n {vdd} 624.999n {vdd} 625.999n 0 827.332n 0 828.332n {vdd})
vb_dz b_dz 0 pwl(0n 0 20n 0 21n {vdd} 410.666n {vdd} 411.666n 0)
vb_dz_b b_dz_b 0 pwl(0n {vdd} 20n {vdd} 21n 0 410.666n 0 411.666n {vdd})
vb_cfz b_cfz 0 pwl(0n 0 20n 0 21n {vdd} 202.333n {vdd} 203.333n 0)
vb_cfz_b b_cfz_b 0 pwl(0n {vdd} 20n {vdd} 21n 0 202.333n 0 203.333n {vdd})
vm_vin m_vin 0 pwl(0n {vdd} 413.666n {vdd} 414.666n 0)
vm_vin_b m_vin_b 0 pwl(0n 0 413.666n 0 414.666n {vdd})
vm_out m_out 0 pwl(0n 0 416.666n 0 417.666n {vdd} 1455.33n {vdd} 1456.33n 0)
vm_out_b m_out_b 0 pwl(0n {vdd} 416.666n {vdd} 417.666n 0 1455.33n 0 1456.33n {vdd})
* The chopper is straight up to the third phase and crossed after it, so the
* step windows see both states.
vch_s ch_s 0 pwl(0 {vdd} {half-3n} {vdd} {half-2n} 0 {half} 0 {half+1n} {vdd}
+ {2*half-3n} {vdd} {2*half-2n} 0 {2*half} 0 {2*half+1n} {vdd} {3*half-3n} {vdd} {3*half-2n} 0)
vch_x ch_x 0 pulse(0 {vdd} {3*half} 1n 1n {half-4n} {half})
bch_s_b ch_s_b 0 v={vdd}-v(ch_s)
bch_x_b ch_x_b 0 v={vdd}-v(ch_x)

* STARTING POINT
* The summing nodes float until set B closes its loop and cmc has no DC path,
* so the operating point holds them near their working values. They are
* released at the start of the transient, long before the measured steps.
.ic v(sump)=0.6 v(sumn)=0.6 v(ina)=0.6 v(inb)=0.6 v(cmc)=0.83

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save outp outn

* STEPS
tran 0.1n 1460n 0 0.5n
let residue = v(outp) - v(outn)
wrdata residue.txt residue

* SLEW OF THE -0.8 TO +0.8 V STEP
* from 20% to 80% of the differential step, given per side
meas tran slew_start when residue=-0.48 rise=1 from=833n to=1035n
meas tran slew_end when residue=0.48 rise=1 from=833n to=1035n
let slew = 0.48/(slew_end - slew_start)/1e6
echo "slew_vus = $&slew"
.endc
.end
