.subckt bias_gen refp refn ibias vcmi vcm thr_hi thr_lo vdd vss

* REFERENCE CORE
* The loop holds the resistor at the gate voltage of xnreference, so the
* current is Vgs/R.
xnreference control reference vss vss sky130_fd_pr__nfet_01v8 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ strong inversion keeps its gm low
xngain mirror control vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 305 kohm, 2.5 uA at tt
xrreference1 reference segment1 vss sky130_fd_pr__res_high_po_0p35 l=61
xrreference2 segment1 segment2 vss sky130_fd_pr__res_high_po_0p35 l=61
xrreference3 segment2 segment3 vss sky130_fd_pr__res_high_po_0p35 l=61
xrreference4 segment3 segment4 vss sky130_fd_pr__res_high_po_0p35 l=61
xrreference5 segment4 vss vss sky130_fd_pr__res_high_po_0p35 l=61
* 4 pF on the control node sets the dominant pole. The mirror and reference
* nodes have poles of a few MHz, and the loop rings or oscillates without it.
xccompensation1 control vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xccompensation2 control vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* PMOS MIRROR
* unit 4/2 at 1.25 uA
xpdiode mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpcontrol control mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about half a unit
xpresistor1 reference mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpresistor2 reference mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT
* Three units (3.8 uA) from this core and sixteen from the PTAT core (6.3 uA)
* make 10 uA into the amplifier diode.
xpout1 ibias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout2 ibias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xpout3 ibias mirror vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PTAT CORE
* The reference core's Vgs/R rises at ss and cold and falls at ff and hot, and
* the resistor corner moves it again by about 17%, so that core alone gave
* +36% at ss, -20 C with low resistance and -26% at ff, 85 C with high
* resistance. A weak-inversion delta-Vgs over the same poly rises with
* temperature, and the sum of the two stays within about 20% of typical.
xnptat ptat_gate ptat_gate vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnptatwide1 ptat_drain ptat_gate ptat_source vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnptatwide2 ptat_drain ptat_gate ptat_source vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnptatwide3 ptat_drain ptat_gate ptat_source vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnptatwide4 ptat_drain ptat_gate ptat_source vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnptatwide5 ptat_drain ptat_gate ptat_source vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnptatwide6 ptat_drain ptat_gate ptat_source vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnptatwide7 ptat_drain ptat_gate ptat_source vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xnptatwide8 ptat_drain ptat_gate ptat_source vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 225 kohm, 0.4 uA at tt
xrptat ptat_source vss vss sky130_fd_pr__res_high_po_0p35 l=222
xpptatdiode ptat_drain ptat_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpptatmirror ptat_gate ptat_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The PTAT core has no kick of its own. A trickle from the reference core
* starts it and keeps it off its zero-current state, so a reference core that
* never starts still leaves the output near zero.
xpseed ptat_gate mirror vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 90 nA
xpoutptat1 ibias ptat_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoutptat2 ibias ptat_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoutptat3 ibias ptat_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoutptat4 ibias ptat_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoutptat5 ibias ptat_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoutptat6 ibias ptat_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoutptat7 ibias ptat_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoutptat8 ibias ptat_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoutptat9 ibias ptat_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoutptat10 ibias ptat_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoutptat11 ibias ptat_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoutptat12 ibias ptat_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoutptat13 ibias ptat_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoutptat14 ibias ptat_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoutptat15 ibias ptat_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoutptat16 ibias ptat_drain vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* START-UP
* kick stays high until the resistor carries current, and xnstart lifts the
* control node meanwhile. Running, its gate is near vss and its source at
* the control node, so it is off.
xpkick kick vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
xnsense kick reference vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnstart vdd kick control vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* REFERENCE LADDER
xrladder1 refn vcmi vss sky130_fd_pr__res_high_po_0p35 l=27
xrladder2 vcmi tap2 vss sky130_fd_pr__res_high_po_0p35 l=27
xrladder3 tap2 thr_lo vss sky130_fd_pr__res_high_po_0p35 l=27
xrladder4 thr_lo vcm vss sky130_fd_pr__res_high_po_0p35 l=27
xrladder5 vcm thr_hi vss sky130_fd_pr__res_high_po_0p35 l=27
xrladder6 thr_hi tap6 vss sky130_fd_pr__res_high_po_0p35 l=27
xrladder7 tap6 tap7 vss sky130_fd_pr__res_high_po_0p35 l=27
xrladder8 tap7 refp vss sky130_fd_pr__res_high_po_0p35 l=27

* TAP DECOUPLING
xcvcmi1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcmi2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcvcm2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcthrlo thr_lo vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23
xcthrhi thr_hi vss sky130_fd_pr__cap_mim_m3_1 w=23 l=23

* WIRING ESTIMATES
cwire_reference reference vss 5f
cwire_control control vss 3f
cwire_mirror mirror vss 10f
cwire_kick kick vss 2f
cwire_out ibias vss 10f
cwire_ptat ptat_drain vss 10f

.ends bias_gen
