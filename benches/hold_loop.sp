residue amplifier loop gain in the hold connection
.include $ROOT/cells/mdac_switches.spice

.param half=208.333n

.include $ROOT/benches/amplify_sources.inc

* AMPLIFIER WITH LOOP-GAIN INJECTION
* Series voltage and shunt current injection at the gates, combined after
* both runs, as in amp_loop.
xamp fwdp fwdn oa ob cmc vbcm ibias vdd 0 residue_amp
vinjn fwdn ina dc 0 ac 0
vinjp fwdp inb dc 0 ac 0
iinjn 0 fwdn dc 0 ac 0
iinjp 0 fwdp dc 0 ac 0

* CHOPPER, STRAIGHT
xchop sump sumn ina inb outp outn oa ob on on_b 0 vdd vdd 0 chopper

* SWITCHES AND CAPACITORS
* From P23 to P12 with conv_o, conv_e and clr low. Set A tracks the input with
* its top plates at vcmi and touches neither the summing nodes nor the
* outputs. Set B holds its clear with Cs and Cf both from the output to the
* summing node (b_out, b_cf and b_top closed in both phases), so all of its
* 1 pF per side is feedback. The comparators sit on the outputs through the
* input mux, as in every phase of the hold but the second half of P12.
xcap ta_p sa_p fa_p ta_n sa_n fa_n tb_p sb_p fb_p tb_n sb_n fb_n 0 cap_array
xsw vinp vinn outp outn sump sumn refp refn vcmi vcm cinp cinn
+ ta_p sa_p fa_p ta_n sa_n fa_n tb_p sb_p fb_p tb_n sb_n fb_n
+ vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd on on_b on on_b vdd 0 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd on on_b vdd 0 mdac_switches

* SWITCH ENABLES
* The bootstrapped switches close at 20 ns, after their capacitors have
* charged, and set B's bottom plates start at vcm, as the clear in P22 leaves
* them. For the operating point and the AC runs the steps are replaced by DC
* values.
von on onstep 0
vonstep onstep 0 pwl(0 0 20n 0 21n {vdd})
vonb on_b onbstep {vdd}
vonbstep onbstep 0 pwl(0 0 20n 0 21n {-vdd})
.ic v(ina)=0.6 v(inb)=0.6 v(oa)=0.9 v(ob)=0.9 v(sb_p)=0.9 v(sb_n)=0.9 v(fb_p)=0.9 v(fb_n)=0.9 v(cinp)=0.9 v(cinn)=0.9

* COMPARATORS
* held in reset, as between strobes
.nodeset v(cmphi)=0 v(cmphi_b)=1.6 v(cmplo)=0 v(cmplo_b)=1.6 v(xcmphi.tail)=0.35 v(xcmplo.tail)=0.35
xcmphi cinp cinn thr_hi thr_lo 0 cmphi cmphi_b vdd 0 comparator
xcmplo cinp cinn thr_lo thr_hi 0 cmplo cmplo_b vdd 0 comparator

* OPERATING-POINT FIXTURE
* Sets the operating point only, as the amplify connection's fixture does.
* cmc and the summing nodes have no DC path and are tied through 1 GH to the
* values that the clocked transient settles to, held relative to the outputs.
* The summing nodes take a tenth of the output and nine tenths of vcmi.
rsensecmp oa cmsense 10meg
rsensecmn ob cmsense 10meg
rsensesp0 spsense 0 1
rsensesp1 outp spsense 1e15
rsensesp2 vcmi spsense 1e15
rsensesn0 snsense 0 1
rsensesn1 outn snsense 1e15
rsensesn2 vcmi snsense 1e15
vholdcmc cmsense holdcmc 0.65
vholdsp spsense holdsp -0.7
vholdsn snsense holdsn -0.7
lholdcmc holdcmc cmc 1g
lholdsp holdsp sump 1g
lholdsn holdsn sumn 1g

* BOOTSTRAPPED SWITCH GATES
* set B's output switches and the chopper's straight output switches, held
* at their settled values behind series resistors that keep the fixture out
* of the transient
lholdxbosp xsw.xbosp.gate rholdxbosp 1g
rholdxbosp rholdxbosp holdxbosp 1e15
vholdxbosp holdxbosp 0 0
lholdxbosn xsw.xbosn.gate rholdxbosn 1g
rholdxbosn rholdxbosn holdxbosn 1e15
vholdxbosn holdxbosn 0 0
lholdxbofp xsw.xbofp.gate rholdxbofp 1g
rholdxbofp rholdxbofp holdxbofp 1e15
vholdxbofp holdxbofp 0 0
lholdxbofn xsw.xbofn.gate rholdxbofn 1g
rholdxbofn rholdxbofn holdxbofn 1e15
vholdxbofn holdxbofn 0 0
lholdxosp xchop.xosp.gate rholdxosp 1g
rholdxosp rholdxosp holdxosp 1e15
vholdxosp holdxosp 0 0
lholdxosn xchop.xosn.gate rholdxosn 1g
rholdxosn rholdxosn holdxosn 1e15
vholdxosn holdxosn 0 0

* starting values of the operating point, with the fixture above
.nodeset v(outp)=0.9 v(outn)=0.9 v(oa)=0.9 v(ob)=0.9 v(sump)=0.6 v(sumn)=0.6 v(cmc)=0.25

.control
set num_threads=1
save vdd outp outn sump sumn cmc fwdp fwdn vinjp#branch vinjn#branch vcm vbcm vcmi v(xsw.xbosp.gate) v(xsw.xbosn.gate) v(xsw.xbofp.gate) v(xsw.xbofn.gate) v(xchop.xosp.gate) v(xchop.xosn.gate) ina inb oa ob

* NOMINAL OFFSETS
op
let cmc_offset = v(vcm) - v(vbcm)
let sum_offset = -v(vcmi)
alter vholdcmc dc = $&cmc_offset
alter vholdsp dc = $&sum_offset
alter vholdsn dc = $&sum_offset

* SETTLE WITH THE CLOCK RUNNING
* ends in ph1, the phase that the clock sources hold for the operating point
tran 1n 1.31u 0 1n
meas tran outp_tr find v(outp) at=1.3u
meas tran outn_tr find v(outn) at=1.3u
meas tran sump_tr find v(sump) at=1.3u
meas tran sumn_tr find v(sumn) at=1.3u
meas tran cmc_tr find v(cmc) at=1.3u
meas tran vcmi_tr find v(vcmi) at=1.3u
meas tran sump_early find v(sump) at=0.467u
meas tran xbosp_tr find v(xsw.xbosp.gate) at=1.3u
meas tran xbosn_tr find v(xsw.xbosn.gate) at=1.3u
meas tran xbofp_tr find v(xsw.xbofp.gate) at=1.3u
meas tran xbofn_tr find v(xsw.xbofn.gate) at=1.3u
meas tran xosp_tr find v(xchop.xosp.gate) at=1.3u
meas tran xosn_tr find v(xchop.xosn.gate) at=1.3u
set outp_tr = "$&outp_tr"
set outn_tr = "$&outn_tr"
let cmc_offset = (outp_tr + outn_tr)/2 - cmc_tr
let sump_offset = 0.1*outp_tr + 0.9*vcmi_tr - sump_tr
let sumn_offset = 0.1*outn_tr + 0.9*vcmi_tr - sumn_tr
alter vholdcmc dc = $&cmc_offset
alter vholdsp dc = $&sump_offset
alter vholdsn dc = $&sumn_offset
let supply = v(vdd)[0]
alter von dc = $&supply
alter vonb dc = 0
alter vholdxbosp dc = $&xbosp_tr
alter vholdxbosn dc = $&xbosn_tr
alter vholdxbofp dc = $&xbofp_tr
alter vholdxbofn dc = $&xbofn_tr
alter vholdxosp dc = $&xosp_tr
alter vholdxosn dc = $&xosn_tr
alter rholdxbosp = 100k
alter rholdxbosn = 100k
alter rholdxbofp = 100k
alter rholdxbofn = 100k
alter rholdxosp = 100k
alter rholdxosn = 100k
alter rsensesp0 = 1e15
alter rsensesn0 = 1e15
alter rsensesp1 = 90meg
alter rsensesp2 = 10meg
alter rsensesn1 = 90meg
alter rsensesn2 = 10meg
let drift = abs(sump_tr - sump_early)
echo "summing node drift over the last two cycles: $&drift V"

* OPERATING POINT
op
let op_error = max(abs(v(outp) - $outp_tr), abs(v(outn) - $outn_tr))
echo "operating point against the settled transient: $&op_error V"
if op_error > 5m
  echo "operating point failed"
  echo "hold_phase_margin_deg = failed"
  quit 1
end

* VOLTAGE INJECTION
alter @vinjn[acmag] = 0.5
alter @vinjp[acmag] = 0.5
alter @vinjp[acphase] = 180
ac dec 40 100 1g
set voltage_run = $curplot

* CURRENT INJECTION
alter @vinjn[acmag] = 0
alter @vinjp[acmag] = 0
alter @iinjn[acmag] = 0.5
alter @iinjp[acmag] = 0.5
alter @iinjp[acphase] = 180
ac dec 40 100 1g
set current_run = $curplot

* LOOP GAIN
let tv = -({$voltage_run}.v(ina) - {$voltage_run}.v(inb))/({$voltage_run}.v(fwdn) - {$voltage_run}.v(fwdp))
let ireturn = {$current_run}.vinjn#branch - {$current_run}.vinjp#branch
let ti = ireturn/(1 - ireturn)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
set wr_singlescale
set wr_vecnames
wrdata hold_loop.txt loop_db loop_phase

* FEEDBACK FACTOR
* from the outputs back to the amplifier's side of the chopper, at 1 MHz,
* where the capacitors set it
let feedback = mag(({$voltage_run}.v(ina) - {$voltage_run}.v(inb))/({$voltage_run}.v(oa) - {$voltage_run}.v(ob)))
let gain_db = db(({$voltage_run}.v(oa) - {$voltage_run}.v(ob))/({$voltage_run}.v(fwdp) - {$voltage_run}.v(fwdn)))
let fc = -1
let phase_c = 0
let a0 = -1000
let beta = -1
meas ac fc when loop_db=0
meas ac phase_c find loop_phase when loop_db=0
meas ac a0 find gain_db at=1k
meas ac beta find feedback at=1meg
if fc < 0
  echo "hold_phase_margin_deg = failed"
else
  let pm = 180 + phase_c
  let fc_mhz = fc/1e6
  echo "hold_crossover_mhz = $&fc_mhz"
  echo "hold_phase_margin_deg = $&pm"
end
if a0 < -999
  echo "hold_dc_gain_db = failed"
else
  echo "hold_dc_gain_db = $&a0"
end
if beta < 0
  echo "hold_feedback_factor = failed"
else
  echo "hold_feedback_factor = $&beta"
end
.endc
.end
