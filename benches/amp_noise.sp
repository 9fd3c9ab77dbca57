residue amplifier output noise by device and first-stage operating point in the amplify connection
.include $ROOT/cells/mdac_switches.spice

.param half=208.333n

.include $ROOT/benches/amplify_sources.inc

* Sparse, not KLU, which breaks .noise
.options sparse

* AMPLIFIER
* The injection sources of amp_loop stay, with their AC off, for the same
* node order and so that vinjp can name the noise input.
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
* OPERATING POINT OF EVERY TRANSISTOR
* show cuts device names to 21 characters, and the record matches them
* against the full names of the noise table.
set width=400
option numdgt=8
op
show m : id gm gds vds vgs vth vdsat > devices.txt
echo "end of table" >> devices.txt

* NOISE BY DEVICE
* delete clears the save list, so that the run keeps every contribution
delete all
noise v(outp,outn) vinjp dec 20 1k 10g 1
print all > contributions.txt
echo "end of table" >> contributions.txt

* The bands below and above 20 MHz are integrated from this spectrum,
* because a second sweep from 20 MHz totals about 1.6% less than the same
* band of this one.
setplot previous
set wr_singlescale
set wr_vecnames
wrdata spectrum.txt onoise_spectrum
echo "noise record done"
.endc
.end
