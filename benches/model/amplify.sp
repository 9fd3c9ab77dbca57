residue amplifier gain and output noise in the amplify connection

.param half=208.333n

.include $ROOT/benches/amplify_sources.inc

* Sparse, not KLU, which breaks .noise
.options sparse

* AMPLIFIER WITH LOOP-GAIN INJECTION
* Series voltage injection at the gates, read at 1 kHz only, where the gates
* draw no current. The shunt sources stay for the node order of amp_loop.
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
* LOOP GAIN AT LOW FREQUENCY
* the voltage injection alone, because the gates draw no current at 1 kHz
alter @vinjn[acmag] = 0.5
alter @vinjp[acmag] = 0.5
alter @vinjp[acphase] = 180
ac lin 1 1k 1k
let loop = -(v(ina) - v(inb))/(v(fwdn) - v(fwdp))
let loop_db = db(loop)
let gain_db = db((v(oa) - v(ob))/(v(fwdp) - v(fwdn)))
echo "loop_gain_db = $&loop_db"
echo "dc_gain_db = $&gain_db"

* OUTPUT NOISE
* the injection source only names the input, its AC is off
alter @vinjn[acmag] = 0
alter @vinjp[acmag] = 0
delete all
noise v(outp,outn) vinjp dec 20 1k 10g
let total_uv = onoise_total*1e6
echo "output_noise_uv = $&total_uv"

* the spectrum is in the plot before the integrated one
setplot previous
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata noise.txt onoise_spectrum
echo "amplify done"
.endc
.end
