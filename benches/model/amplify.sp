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

.control
set num_threads=1
save vdd outp outn sump sumn cmc sa_p sa_n fwdp fwdn vinjp#branch vinjn#branch vcm vbcm vcmi v(xsw.xaofp.gate) v(xsw.xaofn.gate) v(xsw.xadzp.gate) v(xsw.xadzn.gate) v(xsw.xbosp.gate) v(xsw.xbosn.gate) v(xsw.xbofp.gate) v(xsw.xbofn.gate) v(xchop.xosp.gate) v(xchop.xosn.gate) ina inb oa ob

* NOMINAL OFFSETS
op
let cmc_offset = v(vcm) - v(vbcm)
let sum_offset = -v(vcmi)
alter vholdcmc dc = $&cmc_offset
alter vholdsp dc = $&sum_offset
alter vholdsn dc = $&sum_offset

* SETTLE WITH THE CLOCK RUNNING
* ends in ph1, the phase that the clock sources hold for the operating point
tran 1n 1.31u 0 5n
meas tran outp_tr find v(outp) at=1.3u
meas tran outn_tr find v(outn) at=1.3u
meas tran sump_tr find v(sump) at=1.3u
meas tran sumn_tr find v(sumn) at=1.3u
meas tran cmc_tr find v(cmc) at=1.3u
meas tran sap_tr find v(sa_p) at=1.3u
meas tran san_tr find v(sa_n) at=1.3u
meas tran sump_early find v(sump) at=0.467u
meas tran xaofp_tr find v(xsw.xaofp.gate) at=1.3u
meas tran xaofn_tr find v(xsw.xaofn.gate) at=1.3u
meas tran xadzp_tr find v(xsw.xadzp.gate) at=1.3u
meas tran xadzn_tr find v(xsw.xadzn.gate) at=1.3u
meas tran xbosp_tr find v(xsw.xbosp.gate) at=1.3u
meas tran xbosn_tr find v(xsw.xbosn.gate) at=1.3u
meas tran xbofp_tr find v(xsw.xbofp.gate) at=1.3u
meas tran xbofn_tr find v(xsw.xbofn.gate) at=1.3u
meas tran xosp_tr find v(xchop.xosp.gate) at=1.3u
meas tran xosn_tr find v(xchop.xosn.gate) at=1.3u
set outp_tr = "$&outp_tr"
set outn_tr = "$&outn_tr"
let cmc_offset = (outp_tr + outn_tr)/2 - cmc_tr
let sump_offset = 0.1*outp_tr + 0.9*sap_tr - sump_tr
let sumn_offset = 0.1*outn_tr + 0.9*san_tr - sumn_tr
alter vholdcmc dc = $&cmc_offset
alter vholdsp dc = $&sump_offset
alter vholdsn dc = $&sumn_offset
let supply = v(vdd)[0]
alter von dc = $&supply
alter vonb dc = 0
alter vholdxaofp dc = $&xaofp_tr
alter vholdxaofn dc = $&xaofn_tr
alter vholdxadzp dc = $&xadzp_tr
alter vholdxadzn dc = $&xadzn_tr
alter vholdxbosp dc = $&xbosp_tr
alter vholdxbosn dc = $&xbosn_tr
alter vholdxbofp dc = $&xbofp_tr
alter vholdxbofn dc = $&xbofn_tr
alter vholdxosp dc = $&xosp_tr
alter vholdxosn dc = $&xosn_tr
alter rholdxaofp = 100k
alter rholdxaofn = 100k
alter rholdxadzp = 100k
alter rholdxadzn = 100k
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
  quit 1
end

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
