core loop gain of the drawn residue amplifier through the drawn capacitor array
* Set A amplifies with d = 0, so its Cs bottom plates sit on vcm, its Cf
* bottom plates on the outputs and its top plates on the amplifier inputs.
* Set B loads the outputs as the sampling set does, top plates on vcmi. The
* amplifier and the array are the only blocks of the IP here. The bias
* current, vcm and vcmi come from bench sources at their typical values, and
* the operating-point fixture of amp_loop stands in for the CMFB at DC.

vdd vdd 0 {vdd}
iref vdd ibias 10u
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 100
vvcmi vcmi_src 0 0.6
rvcmi vcmi_src vcmi 100

* AMPLIFIER WITH LOOP-GAIN INJECTION
* The positive side's top plate drives the inverting input, as with the
* chopper straight.
xamp fwdp fwdn oa ob cmc vbcm ibias vdd 0 residue_amp
vinjn fwdn ta_p dc 0 ac 0
vinjp fwdp ta_n dc 0 ac 0
iinjn 0 fwdn dc 0 ac 0
iinjp 0 fwdp dc 0 ac 0

* CAPACITOR ARRAY
xcap ta_p sa_p oa ta_n sa_n ob tb_p oa oa tb_n ob ob 0 cap_array
rsap sa_p vcm 1
rsan sa_n vcm 1
rtbp tb_p vcmi 1
rtbn tb_n vcmi 1

* OPERATING-POINT FIXTURE
* Sets the operating point only. cmc and the amplifier inputs have no DC
* path, so each is tied through 1 GH (a short at DC, open above 100 Hz).
* The inputs go to vcmi. cmc follows the output common mode less an offset,
* as the CMFB's capacitors make it, and the offset is trimmed below until
* the output common mode sits at vcm.
rsensecmp oa cmsense 10meg
rsensecmn ob cmsense 10meg
vholdcmc cmsense holdcmc 0.3
lholdcmc holdcmc cmc 1g
lholdsp vcmi ta_p 1g
lholdsn vcmi ta_n 1g

.nodeset v(oa)=0.9 v(ob)=0.9 v(cmc)=0.6

.control
set num_threads=1
save all

* OUTPUT COMMON MODE AT VCM
let offset = 0.3
repeat 4
  op
  let outcm = (v(oa) + v(ob)) / 2
  let offset = offset + (v(vcm) - outcm)
  alter vholdcmc dc = $&offset
end
op
let outcm = (v(oa) + v(ob)) / 2
let outdiff = v(oa) - v(ob)
let cm_error = abs(outcm - v(vcm))
echo "output common mode $&outcm V, differential $&outdiff V"
if cm_error > 5m
  echo "dc_gain_db = failed"
  echo "phase_margin_deg = failed"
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
let tv = -({$voltage_run}.v(ta_p) - {$voltage_run}.v(ta_n))/({$voltage_run}.v(fwdn) - {$voltage_run}.v(fwdp))
let ireturn = {$current_run}.vinjn#branch - {$current_run}.vinjp#branch
let ti = ireturn/(1 - ireturn)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let gain_db = db(({$voltage_run}.v(oa) - {$voltage_run}.v(ob))/({$voltage_run}.v(fwdp) - {$voltage_run}.v(fwdn)))
let fc = -1
let phase_c = 0
let a0 = -1000
meas ac fc when loop_db=0
meas ac phase_c find loop_phase when loop_db=0
meas ac a0 find gain_db at=1k
if fc < 0
  echo "phase_margin_deg = failed"
else
  * the unwrapped phase can start a turn away at 100 Hz, where the fixture
  * still shunts the inputs
  let pm = 180 + phase_c
  while pm < -180
    let pm = pm + 360
  end
  while pm > 180
    let pm = pm - 360
  end
  let fc_mhz = fc/1e6
  echo "crossover_mhz = $&fc_mhz"
  echo "phase_margin_deg = $&pm"
end
if a0 < -999
  echo "dc_gain_db = failed"
else
  echo "dc_gain_db = $&a0"
end
.endc
.end
