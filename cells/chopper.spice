.subckt chopper sump sumn ina inb outp outn oa ob s s_b x x_b vdd vss
* Inputs and outputs cross together, so the loop keeps its sign while the
* amplifier's offset changes sign against the capacitor sets. At the swap
* into P14 the amplifier's own outputs move by r1 + r2 (up to 1.6 V) while
* the residue moves by r2 - r1, so that phase is the slowest to settle. The
* charge left on the amplifier's inputs and on the summing nodes passes
* crossed to the next set. It stays small only because the amplifying set
* leaves the summing nodes before its plates or the strobe move.

* INPUT SIDE
* The summing nodes sit at vcmi (0.6 V), so single nfets serve, as on the
* top plates. 10 um keeps them under 400 ohm at slow_cold, in series with
* the input pair's gate capacitance alone.
xisp sump s ina vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xisn sumn s inb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xixp sump x inb vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xixn sumn x ina vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* OUTPUT SIDE
* The outputs swing 0.5 to 1.3 V across the tgate dead zone, so the
* switches are bootstrapped, driven from the amplifier side. About 0.4 to
* 0.55 kohm in series with the 1 pF load adds a pole near 300 MHz, far above
* the loop's crossover.
xosp oa outp s s_b vdd vss boot_switch
xosn ob outn s s_b vdd vss boot_switch
xoxp ob outp x x_b vdd vss boot_switch
xoxn oa outn x x_b vdd vss boot_switch

* WIRING ESTIMATE
cwina ina vss 3f
cwinb inb vss 3f
cwoa oa vss 5f
cwob ob vss 5f
.ends chopper
