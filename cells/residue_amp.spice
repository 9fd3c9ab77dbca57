.subckt residue_amp inp inn outp outn cmc vbcm ibias vdd vss

* BIAS REFERENCE
xnbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1 uA/um at 10 uA
xnpref vbp ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpref vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 0.5 uA/um for the first stage
xnprefo vbpo ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xprefo vbpo vbpo vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ output stage reference

* CASCODE BIAS
* Each bias is a replica of its cascode at the same density, shifted by the
* drop on a poly resistor, which sets the headroom left to the current source
* below or above the cascode.
xpncas vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA
xncas vbnc vbnc nshift vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrnshift nshift vss vss sky130_fd_pr__res_high_po_0p35 l=125
xnpcas vbpc ibias vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA
xrpshift vbpc pdiode vss sky130_fd_pr__res_high_po_0p35 l=200
xpcas pdiode pdiode vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* TAIL AND INPUT PAIR
* The pair is at minimum length because its sources must stay 0.2 V below
* vdd at 1.62 V with 0.6 V on the gates. At 0.15 um the pfet threshold is
* about 0.3 V lower than at 0.5 um.
xptail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=26 l=1 ad=7.54 as=7.54 pd=52.58 ps=52.58 $ 13 uA
xpin1 foldp inp tail tail sky130_fd_pr__pfet_01v8 w=130 l=0.15 ad=37.7 as=37.7 pd=260.58 ps=260.58 $ 6.5 uA in weak inversion
xpin2 foldn inn tail tail sky130_fd_pr__pfet_01v8 w=130 l=0.15 ad=37.7 as=37.7 pd=260.58 ps=260.58

* COMMON-MODE PAIR
* cmc is compared with vbcm in a pair of its own, whose vbcm side feeds both
* folding nodes, so the input common mode does not reach the output common
* mode. Every half is the same 5 um device, to stay in one model bin, and the
* cmc side has four of them against the vbcm side's two, so that at balance
* each folding node still gets 5 uA.
* With the input pair cut off each folding node needs 20.5 - 10 uA, and the
* vbcm side can give 15 uA per side. The loop therefore keeps its authority
* over the whole sink current when a high summing-node common mode has cut
* the input pair off, and the outputs cannot latch at vdd.
xptailc tailc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=60 l=1 ad=17.4 as=17.4 pd=120.58 ps=120.58 $ 30 uA
xpcma1 vss cmc tailc tailc sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpcma2 vss cmc tailc tailc sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpcma3 vss cmc tailc tailc sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpcma4 vss cmc tailc tailc sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpcmbp foldp vbcm tailc tailc sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpcmbn foldn vbcm tailc tailc sky130_fd_pr__pfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58

* FOLDING SINKS AND CASCODES
xnsinkp foldp ibias vss vss sky130_fd_pr__nfet_01v8 w=20.5 l=1 ad=5.95 as=5.95 pd=41.58 ps=41.58 $ 20.5 uA: load, half pair and half common-mode share, trimmed on the tt balance
xnsinkn foldn ibias vss vss sky130_fd_pr__nfet_01v8 w=20.5 l=1 ad=5.95 as=5.95 pd=41.58 ps=41.58
xncasp firstp vbnc foldp vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
xncasn firstn vbnc foldn vss sky130_fd_pr__nfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58

* FIRST-STAGE LOADS
xploadp topp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 uA
xploadn topn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpcasp firstp vbpc topp vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xpcasn firstn vbpc topn vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* OUTPUT STAGE
xnoutp outp firstp vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xnoutn outn firstn vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58
xpoutp outp vbpo vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58 $ 80 uA
xpoutn outn vbpo vdd vdd sky130_fd_pr__pfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58

* INDIRECT COMPENSATION
* Cc returns the output current into the folding node, the low-impedance
* source of the cascode, so it does not load the first-stage output.
xccp outp foldp sky130_fd_pr__cap_mim_m3_1 w=13 l=13
xccn outn foldn sky130_fd_pr__cap_mim_m3_1 w=13 l=13

* COMMON-MODE REFERENCE
* vbcm only sets where cmc settles. A wide diode keeps it near 0.6 V, which
* leaves the common-mode pair its headroom and the CMFB its nfet switches.
xpvbcm vbcm vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 2 uA
xnvbcm vbcm vbcm vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends residue_amp
