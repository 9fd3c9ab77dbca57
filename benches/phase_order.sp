phase_order switch edge order at the ends of P12, P13 and P14
* Controller levels change exactly on the clock edges, with no bridge delay,
* which is the race that the level latches must absorb. The switch lines
* load the real mdac_switches. Every margin must be positive: sampling top
* plate before anything else opens, the amplifying set's top plates before
* its DAC and Cf and before the sampling set's bottom plates, the strobe after
* both top plates and before the comparator input moves, and every set
* released before the next connection of its plates.
.include $ROOT/cells/mdac_switches.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param tper=416.6667n t11=200n

vdd vdd 0 {vdd}
vddbench vddb 0 {vdd}
vclk clk_src 0 pulse({vdd} 0 {t11} 1n 1n {tper/2-1n} {tper})
xclkbuf clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__inv_4

* LEVELS
* mux for P12 from the start of P11, conv_o for P13 from the start of P12,
* conv_e for P14 from the start of P13
vmux mux 0 pwl(0 0 {t11} 0 {t11+0.1n} {vdd} {t11+tper} {vdd} {t11+tper+0.1n} 0)
vconvo conv_o 0 pwl(0 0 {t11+tper/2} 0 {t11+tper/2+0.1n} {vdd})
vconve conv_e 0 pwl(0 0 {t11+tper} 0 {t11+tper+0.1n} {vdd})
vclr clr 0 0
* comparators hold d = 0
vhi hi 0 0
vlo lo 0 {vdd}

* ANALOG NODES AT THEIR LEVELS
vip vinp 0 1.1
vin vinn 0 0.7
vop outp 0 0.9
von outn 0 0.9
vsp sump 0 0.6
vsn sumn 0 0.6
vrp refp 0 1.3
vrn refn 0 0.5
vcmi vcmi 0 0.6
vvcm vcm 0 0.9

xphase clk conv_o conv_e clr mux hi lo
+ a_vin a_vin_b a_topv a_topv_b a_out a_out_b a_cf a_cf_b a_top a_top_b a_dp a_dp_b a_dn a_dn_b a_dz a_dz_b
+ b_topv b_topv_b b_out b_out_b b_cf b_cf_b b_top b_top_b b_dp b_dp_b b_dn b_dn_b b_dz b_dz_b b_cfz b_cfz_b
+ m_vin m_vin_b m_out m_out_b ch_s ch_s_b ch_x ch_x_b cmp_clk ph1 ph1b ph2 ph2b vdd 0 phase_gen
xcaps ta_p sa_p fa_p ta_n sa_n fa_n tb_p sb_p fb_p tb_n sb_n fb_n 0 cap_array
xswitch vinp vinn outp outn sump sumn refp refn vcmi vcm cinp cinn
+ ta_p sa_p fa_p ta_n sa_n fa_n tb_p sb_p fb_p tb_n sb_n fb_n
+ a_vin a_vin_b a_topv a_topv_b a_out a_out_b a_cf a_cf_b a_top a_top_b a_dp a_dp_b a_dn a_dn_b a_dz a_dz_b
+ b_topv b_topv_b b_out b_out_b b_cf b_cf_b b_top b_top_b b_dp b_dp_b b_dn b_dn_b b_dz b_dz_b b_cfz b_cfz_b
+ m_vin m_vin_b m_out m_out_b vdd 0 mdac_switches
xchop sump sumn ina inb outp outn oa ob ch_s ch_s_b ch_x ch_x_b vdd 0 chopper
voa oa 0 0.9
vob ob 0 0.9
cina ina 0 50f
cinb inb 0 50f
ccmp1 cinp 0 20f
ccmp2 cinn 0 20f

.tran 0.02n {t11+2.5*tper}

.control
set num_threads=1
run
let half = vdd / 2
let end12 = 200n + 416.6667n
let end13 = end12 + 208.3333n
let end14 = end13 + 208.3333n

* end of P12: input sampled by set A, d1 strobed on vin
meas tran a_topv_12 when v(a_topv)=half fall=1 from=end12
meas tran a_vin_12 when v(a_vin)=half fall=1 from=end12
meas tran strobe_12 when v(cmp_clk)=half rise=1 from=end12
meas tran m_vin_12 when v(m_vin)=half fall=1 from=end12
meas tran b_top_12 when v(b_top)=half fall=1 from=end12
meas tran a_top_13 when v(a_top)=half rise=1 from=end12

* end of P13: residue sampled by set B while set A still amplifies
meas tran b_topv_13 when v(b_topv)=half fall=1 from=end13
meas tran a_dz_13 when v(a_dz)=half fall=1 from=end13
meas tran a_cf_13 when v(a_cf)=half fall=1 from=end13
meas tran ch_s_13 when v(ch_s)=half fall=1 from=end13
meas tran ch_x_14 when v(ch_x)=half rise=1 from=end13
meas tran a_top_13f when v(a_top)=half fall=1 from=end13
meas tran strobe_13 when v(cmp_clk)=half rise=1 from=end13
meas tran b_out_13 when v(b_out)=half fall=1 from=end13
meas tran m_out_13 when v(m_out)=half fall=1 from=end13
meas tran b_dz_14r when v(b_dz)=half rise=1 from=end13

* end of P14: residue sampled by set A while set B still amplifies
meas tran a_topv_14 when v(a_topv)=half fall=1 from=end14
meas tran b_dz_14 when v(b_dz)=half fall=1 from=end14
meas tran ch_x_14f when v(ch_x)=half fall=1 from=end14
meas tran b_top_14f when v(b_top)=half fall=1 from=end14
meas tran strobe_14 when v(cmp_clk)=half rise=1 from=end14
meas tran a_out_14 when v(a_out)=half fall=1 from=end14
meas tran a_dz_15r when v(a_dz)=half rise=1 from=end14
meas tran ph2_fall when v(ph2)=half fall=1 from=end12
meas tran ph1_rise when v(ph1)=half rise=1 from=end12

* chopper: straight in P13, crossed in P14 and P15
meas tran chs_in13 find v(ch_s) at=end12+104n
meas tran chx_in14 find v(ch_x) at=end13+104n
meas tran chx_in15 find v(ch_x) at=end14+104n

let margins = vector(20)
let margins[0] = a_vin_12 - a_topv_12
let margins[1] = m_vin_12 - strobe_12
let margins[2] = a_top_13 - b_top_12
let margins[3] = a_dz_13 - b_topv_13
let margins[4] = a_cf_13 - b_topv_13
let margins[5] = b_dz_14 - a_topv_14
let margins[6] = strobe_12 - a_topv_12
let margins[7] = ch_s_13 - b_topv_13
let margins[8] = ch_x_14 - ch_s_13
let margins[9] = ch_x_14f - a_topv_14
* the amplifying set leaves the summing nodes before anything else moves
let margins[10] = a_dz_13 - a_top_13f
let margins[11] = a_cf_13 - a_top_13f
let margins[12] = b_out_13 - a_top_13f
let margins[13] = strobe_13 - a_top_13f
let margins[14] = m_out_13 - strobe_13
let margins[15] = b_dz_14r - b_out_13
let margins[16] = b_dz_14 - b_top_14f
let margins[17] = a_out_14 - b_top_14f
let margins[18] = strobe_14 - b_top_14f
let margins[19] = a_dz_15r - a_out_14
print margins
let order = 1e9 * vecmin(margins)
if chs_in13 < half | chx_in14 < half | chx_in15 < half
  echo "the chopper does not follow straight, crossed, crossed in P13 to P15"
  let order = -1
end
let gap = 1e9 * (ph1_rise - ph2_fall)
echo "order_margin_ns = $&order"
echo "nonoverlap_ns = $&gap"
.endc
.end
