residue amplification of both sets, d = -1 and 0, with the chopper's swap
.option reltol=1e-4

.param half=208.333n

* SUPPLY, REFERENCE AND INPUT
* vin is -0.3 V differential, through 1 kohm per side
vdd vdd 0 {vdd}
vrefp refp_src 0 1.3
vrefn refn_src 0 0.5
rrefp refp_src refp 50
rrefn refn_src refn 50
crefp refp 0 100p
crefn refn 0 100p
vinp vinp_src 0 0.75
vinn vinn_src 0 1.05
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
* loads on the output, held in reset
.nodeset v(cmphi)=0 v(cmphi_b)=1.6 v(cmplo)=0 v(cmplo_b)=1.6 v(xcmphi.tail)=0.35 v(xcmplo.tail)=0.35
xcmphi cinp cinn thr_hi thr_lo 0 cmphi cmphi_b vdd 0 comparator
xcmplo cinp cinn thr_lo thr_hi 0 cmplo cmplo_b vdd 0 comparator

* SWITCH CONTROLS
* Phases of 208 ns from t = 0. Set B is cleared in the first phase and holds
* zero while set A tracks the input for eleven phases, as from P22 to P12 of a
* conversion. From t0 the sets take turns: set A amplifies with d = 0 and
* then d = -1, set B with d = -1 and then d = 0, so the residues are -0.6,
* -0.4, 0 and 0 V and the second amplification, the chopper's swap, makes
* the largest step of the amplifier's own output. A line rises at the start
* of its phase; a sampling top plate falls 6 ns before the phase ends, every
* other line 3 ns before.
.param t0={12*half}
va_vin a_vin 0 pwl(0 {vdd} {t0-3n} {vdd} {t0-2n} 0)
va_topv1 a_topv a_topv_track pwl(0 {vdd} {t0-6n} {vdd} {t0-5n} 0)
va_topv2 a_topv_track 0 pulse(0 {vdd} {t0+half} 1n 1n {half-7n} {2*half})
va_out a_out 0 pulse(0 {vdd} {t0+half} 1n 1n {half-4n} {2*half})
va_cf a_cf 0 pulse(0 {vdd} {t0} 1n 1n {half-4n} {half})
va_top a_top 0 pulse(0 {vdd} {t0} 1n 1n {half-4n} {2*half})
va_dz a_dz 0 pulse(0 {vdd} {t0} 1n 1n {half-4n} {8*half})
va_dp a_dp 0 0
va_dn a_dn 0 pulse(0 {vdd} {t0+2*half} 1n 1n {half-4n} {8*half})
vb_topv1 b_topv b_topv_clear pwl(0 {vdd} {half-6n} {vdd} {half-5n} 0)
vb_topv2 b_topv_clear 0 pulse(0 {vdd} {t0} 1n 1n {half-7n} {2*half})
vb_out1 b_out b_out_hold pwl(0 0 {half} 0 {half+1n} {vdd} {t0-3n} {vdd} {t0-2n} 0)
vb_out2 b_out_hold 0 pulse(0 {vdd} {t0} 1n 1n {half-4n} {2*half})
vb_cf b_cf 0 pulse(0 {vdd} {half} 1n 1n {half-4n} {half})
vb_top1 b_top b_top_hold pwl(0 0 {half} 0 {half+1n} {vdd} {t0-3n} {vdd} {t0-2n} 0)
vb_top2 b_top_hold 0 pulse(0 {vdd} {t0+half} 1n 1n {half-4n} {2*half})
vb_dz1 b_dz b_dz_clear pwl(0 0 20n 0 21n {vdd} {half-6n} {vdd} {half-5n} 0)
vb_dz2 b_dz_clear 0 pulse(0 {vdd} {t0+3*half} 1n 1n {half-4n} {8*half})
vb_dp b_dp 0 0
vb_dn b_dn 0 pulse(0 {vdd} {t0+half} 1n 1n {half-4n} {8*half})
vb_cfz b_cfz 0 pwl(0 0 20n 0 21n {vdd} {half-6n} {vdd} {half-5n} 0)
vm_vin m_vin 0 pwl(0 {vdd} {t0-3n} {vdd} {t0-2n} 0)
vm_out m_out 0 pwl(0 0 {t0} 0 {t0+1n} {vdd})
vchclk chclk 0 pulse(0 {vdd} 0 1n 1n {half-4n} {half})
bch_s ch_s 0 v=(time < {t0+half-2n}) ? v(chclk) : 0
bch_x ch_x 0 v=(time > {t0+half-2n}) ? v(chclk) : 0

* complement lines
ba_vin_b a_vin_b 0 v={vdd}-v(a_vin)
ba_topv_b a_topv_b 0 v={vdd}-v(a_topv)
ba_out_b a_out_b 0 v={vdd}-v(a_out)
ba_cf_b a_cf_b 0 v={vdd}-v(a_cf)
ba_top_b a_top_b 0 v={vdd}-v(a_top)
ba_dz_b a_dz_b 0 v={vdd}-v(a_dz)
ba_dp_b a_dp_b 0 v={vdd}-v(a_dp)
ba_dn_b a_dn_b 0 v={vdd}-v(a_dn)
bb_topv_b b_topv_b 0 v={vdd}-v(b_topv)
bb_out_b b_out_b 0 v={vdd}-v(b_out)
bb_cf_b b_cf_b 0 v={vdd}-v(b_cf)
bb_top_b b_top_b 0 v={vdd}-v(b_top)
bb_dz_b b_dz_b 0 v={vdd}-v(b_dz)
bb_dp_b b_dp_b 0 v={vdd}-v(b_dp)
bb_dn_b b_dn_b 0 v={vdd}-v(b_dn)
bb_cfz_b b_cfz_b 0 v={vdd}-v(b_cfz)
bm_vin_b m_vin_b 0 v={vdd}-v(m_vin)
bm_out_b m_out_b 0 v={vdd}-v(m_out)
bch_s_b ch_s_b 0 v={vdd}-v(ch_s)
bch_x_b ch_x_b 0 v={vdd}-v(ch_x)

* STARTING POINT
* as in mdac_step: the summing nodes and cmc are released at t = 0
.ic v(sump)=0.6 v(sumn)=0.6 v(ina)=0.6 v(inb)=0.6 v(cmc)=0.83

.control
set num_threads=1
save outp outn vinp vinn
tran 0.1n 3334n 0 2n
let residue = v(outp) - v(outn)
let vin = v(vinp) - v(vinn)
meas tran input_v find vin at=2490n
linearize residue vin
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata mdac.txt residue vin
echo "mdac done"
.endc
.end
