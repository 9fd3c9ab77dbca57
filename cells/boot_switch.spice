.subckt boot_switch a b en enb vdd vss
* PASS DEVICE
xpass a gate b vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 415 ohm at slow_cold, 550 ohm when also hot

* BOOTSTRAP CAPACITOR
* metal3 plate on the driven node, so that its substrate capacitance does not dilute the boost
xcboot top bottom sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 128 fF, about ten times the gate node

* PRECHARGE
xchargebottom bottom enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow, for the turn-off order below
xchargetop vdd gate top top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BOOST PATH
* xconnect is kept weak so that the gate rises over about 0.5 ns. Terminal b
* can still sit at the other end of the range when the switch closes, and a
* faster gate put up to 2.3 V between gate and b before b had followed. A
* gate slower than about 1 ns costs the MDAC a 2 mV charge error in the
* chopper's swap.
xconnect top control gate top sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfollow a gate bottom vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* CONNECT GATE CONTROL
* Control is pulled to the bottom plate, never to vss, to keep the pfet's
* gate oxide within vdd while the top plate sits at vdd plus the signal.
xkick control en bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xhold control gate bottom vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* xrelease is narrow because its channel couples the rising enable onto
* control, which then stood 2.02 V over the still grounded gate at 1.98 V.
xrelease vdd en control vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The rising enable couples control above vdd before xkick conducts. Tying
* control to the bottom plate holds that overshoot against the plate.
xccontrol control bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* GATE DISCHARGE
* The cascode's source is held at vdd while the switch is on, so that no device
* sees more than the signal across its channel. The pull-downs are narrow so
* that the gate falls before the bottom plate, which limits the charge pulled
* out of terminal a through xfollow at turn-off.
* The cascode carries the gate and boot capacitor charge at turn-off. At
* 2.5 um its source fell far below vdd less a threshold while the gate was
* still at vdd plus the signal, and it saw 2.02 V at slow_cold.
* xcmiddle holds middle against the rising enb coupled through xbias. xbias is
* wide so that middle is back at vdd before the gate rises, because a slow
* middle let the cascode conduct during the boost and pulled the bottom plate
* below vss.
xbias vdd enb middle vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcascode gate vdd middle vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xdischarge middle enb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcmiddle middle vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* WIRING ESTIMATE
cwa a vss 1f
cwb b vss 1f
cwgate gate vss 1f
cwtop top vss 1f
cwbottom bottom vss 2f
.ends boot_switch
