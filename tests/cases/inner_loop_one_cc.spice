* residue_amp, extracted
.subckt residue_amp inp inn outp outn cmc vbcm ibias vdd vss
X0 foldp inp tail tail sky130_fd_pr__pfet_01v8 ad=1.46 pd=8.49 as=1.46 ps=8.49 w=8 l=0.15
X1 foldn inn tail tail sky130_fd_pr__pfet_01v8 ad=1.46 pd=8.49 as=1.46 ps=8.49 w=8 l=0.15
X2 firstp vbnc foldp vss sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.7 as=1.8 ps=10.7 w=5 l=0.25
X3 firstn vbnc foldn vss sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.7 as=1.8 ps=10.7 w=5 l=0.25
X4 outp firstp vss vss sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.4 as=1.8 ps=10.4 w=10 l=0.5
X5 outn firstn vss vss sky130_fd_pr__nfet_01v8 ad=1.8 pd=10.4 as=1.8 ps=10.4 w=10 l=0.5
X6 OUTP foldp sky130_fd_pr__cap_mim_m3_1 l=13 w=13
X8 outp vss sky130_fd_pr__cap_mim_m3_1 l=4 w=4
X9 foldp outp sky130_fd_pr__cap_mim_m3_1 l=6 w=6
Cw0 foldn outn 1.57e-14
Cw1 foldp firstp 2.78e-15
Cw2 foldn outp 1.2e-16
.ends residue_amp

.subckt other outp foldp vss
X0 outp foldp sky130_fd_pr__cap_mim_m3_1 l=2 w=2
.ends other
