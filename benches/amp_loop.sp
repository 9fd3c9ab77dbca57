residue amplifier loop gain in the amplify connection
.include $ROOT/cells/mdac_switches.spice

.param half=208.333n

.include $ROOT/benches/amplify_sources.inc

* AMPLIFIER WITH LOOP-GAIN INJECTION
* Series voltage and shunt current injection at the gates, combined after
* both runs, because the summing node and the input pair are both capacitive
* and neither side is low impedance against the other.
xamp fwdp fwdn oa ob cmc vbcm ibias vdd 0 residue_amp
vinjn fwdn ina dc 0 ac 0
vinjp fwdp inb dc 0 ac 0
iinjn 0 fwdn dc 0 ac 0
iinjp 0 fwdp dc 0 ac 0

.include $ROOT/benches/amplify_connection.inc

* starting values of the operating point, with the fixture above
.nodeset v(outp)=0.9 v(outn)=0.9 v(oa)=0.9 v(ob)=0.9 v(sump)=0.7 v(sumn)=0.7 v(cmc)=0.25 v(xamp.firstp)=0.7 v(xamp.firstn)=0.7

.include $ROOT/benches/amplify_settle.inc

.control
* OUTPUT COMMON MODE
* from the clocked transient at the end of ph1, against vcm
let cm_offset = 1e3*(($outp_tr + $outn_tr)/2 - v(vcm))
echo "output_cm_mv = $&cm_offset"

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
wrdata loop.txt loop_db loop_phase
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
  let pm = 180 + phase_c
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
