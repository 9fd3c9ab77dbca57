* Operating point of the amplify connection, shared by amp_loop and the model
* bench's amplify deck: nominal offsets, a settling transient with the clock
* running, the fixture set to its settled values, and the operating point
* checked against them. The deck's own .control block follows.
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
tran 1n 1.31u 0 1n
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
.endc
