capacitor array units of both sets
* The top plates sit at vcmi through zero-volt sources. Each Cs bottom plate
* is driven in phase and each Cf bottom plate in quadrature, so one AC point
* gives both units of a side: the top current is j w Cs - w Cf.

* TOP PLATES
vtop top 0 0.6
vtap ta_p top 0
vtan ta_n top 0
vtbp tb_p top 0
vtbn tb_n top 0

* BOTTOM PLATES
vsap sa_p 0 dc 0.9 ac 1
vsan sa_n 0 dc 0.9 ac 1
vsbp sb_p 0 dc 0.9 ac 1
vsbn sb_n 0 dc 0.9 ac 1
vfap fa_p 0 dc 0.9 ac 1 90
vfan fa_n 0 dc 0.9 ac 1 90
vfbp fb_p 0 dc 0.9 ac 1 90
vfbn fb_n 0 dc 0.9 ac 1 90

xcap ta_p sa_p fa_p ta_n sa_n fa_n tb_p sb_p fb_p tb_n sb_n fb_n 0 cap_array

.control
set num_threads=1
ac lin 1 1meg 1meg
let omega = 2*pi*1e6
let cs_a_p = imag(i(vtap))/omega*1e12
let cf_a_p = -real(i(vtap))/omega*1e12
let cs_a_n = imag(i(vtan))/omega*1e12
let cf_a_n = -real(i(vtan))/omega*1e12
let cs_b_p = imag(i(vtbp))/omega*1e12
let cf_b_p = -real(i(vtbp))/omega*1e12
let cs_b_n = imag(i(vtbn))/omega*1e12
let cf_b_n = -real(i(vtbn))/omega*1e12
echo "cs_a_p_pf = $&cs_a_p"
echo "cf_a_p_pf = $&cf_a_p"
echo "cs_a_n_pf = $&cs_a_n"
echo "cf_a_n_pf = $&cf_a_n"
echo "cs_b_p_pf = $&cs_b_p"
echo "cf_b_p_pf = $&cf_b_p"
echo "cs_b_n_pf = $&cs_b_n"
echo "cf_b_n_pf = $&cf_b_n"
echo "caps done"
.endc
.end
