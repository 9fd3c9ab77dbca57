* Chopper, MDAC switches and capacitors, comparators and the operating-point
* fixture of the amplify connection, shared by amp_loop and cm_loop, which
* add the amplifier with their own injection and their own nodesets.
* CHOPPER, STRAIGHT
xchop sump sumn ina inb outp outn oa ob on on_b 0 vdd vdd 0 chopper

* SWITCHES AND CAPACITORS
* Set A amplifies with d = 0, set B samples the residue.
xcap ta_p sa_p fa_p ta_n sa_n fa_n tb_p sb_p fb_p tb_n sb_n fb_n 0 cap_array
xsw vinp vinn outp outn sump sumn refp refn vcmi vcm cinp cinn
+ ta_p sa_p fa_p ta_n sa_n fa_n tb_p sb_p fb_p tb_n sb_n fb_n
+ 0 vdd 0 vdd 0 vdd on on_b vdd 0 0 vdd 0 vdd on on_b
+ vdd 0 on on_b on on_b 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd
+ 0 vdd on on_b vdd 0 mdac_switches

* SWITCH ENABLES
* The transient starts with the bottom-plate switches open, so that the
* bootstrapped ones charge their capacitors, and closes them at 20 ns. The
* top-plate switches are closed throughout. For the operating point and the
* AC runs the steps are replaced by DC values.
von on onstep 0
vonstep onstep 0 pwl(0 0 20n 0 21n {vdd})
vonb on_b onbstep {vdd}
vonbstep onbstep 0 pwl(0 0 20n 0 21n {-vdd})
.ic v(ina)=0.6 v(inb)=0.6 v(sa_p)=0.9 v(sa_n)=0.9 v(oa)=0.9 v(ob)=0.9 v(fa_p)=0.9 v(fa_n)=0.9 v(sb_p)=0.9 v(sb_n)=0.9 v(fb_p)=0.9 v(fb_n)=0.9 v(cinp)=0.9 v(cinn)=0.9

* COMPARATORS
* held in reset, as between strobes, with their SR latches and idle tails
* set by nodesets
.nodeset v(cmphi)=0 v(cmphi_b)=1.6 v(cmplo)=0 v(cmplo_b)=1.6 v(xcmphi.tail)=0.35 v(xcmplo.tail)=0.35
xcmphi cinp cinn thr_hi thr_lo 0 cmphi cmphi_b vdd 0 comparator
xcmplo cinp cinn thr_lo thr_hi 0 cmplo cmplo_b vdd 0 comparator

* OPERATING-POINT FIXTURE
* Sets the operating point only. The summing nodes and cmc have no DC path. Each is tied through 1 GH (a short at DC,
* open above 100 Hz) to the value that the clocked transient settles to. cmc and
* the summing nodes are held relative to the outputs, by offsets, because a
* fixed value would leave the amplifier's full gain between a microvolt of
* error and the outputs. The summing nodes take a tenth of the output, so
* that their common-mode path stays far weaker than the one through cmc and the
* operating point has one solution. The same fixture gives the transient its starting
* point, with the summing nodes at vcmi and cmc at vbcm plus the output
* common-mode error, and carries no current during it.
rsensecmp oa cmsense 10meg
rsensecmn ob cmsense 10meg
rsensesp0 spsense 0 1
rsensesp1 outp spsense 1e15
rsensesp2 sa_p spsense 1e15
rsensesn0 snsense 0 1
rsensesn1 outn snsense 1e15
rsensesn2 sa_n snsense 1e15
vholdcmc cmsense holdcmc 0.65
vholdsp spsense holdsp -0.7
vholdsn snsense holdsn -0.7
lholdcmc holdcmc cmc 1g
lholdsp holdsp sump 1g
lholdsn holdsn sumn 1g

* BOOTSTRAPPED SWITCH GATES
* The closed bootstrapped switches keep their gates on a capacitor, with no DC
* path, so they are held by the same fixture at their settled values. Their
* series resistors keep the fixture out of the transient.
lholdxaofp xsw.xaofp.gate rholdxaofp 1g
rholdxaofp rholdxaofp holdxaofp 1e15
vholdxaofp holdxaofp 0 0
lholdxaofn xsw.xaofn.gate rholdxaofn 1g
rholdxaofn rholdxaofn holdxaofn 1e15
vholdxaofn holdxaofn 0 0
lholdxadzp xsw.xadzp.gate rholdxadzp 1g
rholdxadzp rholdxadzp holdxadzp 1e15
vholdxadzp holdxadzp 0 0
lholdxadzn xsw.xadzn.gate rholdxadzn 1g
rholdxadzn rholdxadzn holdxadzn 1e15
vholdxadzn holdxadzn 0 0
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
