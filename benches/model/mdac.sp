residue amplifications of one conversion in the converter's own sequence
* adc_core runs one conversion from set B's clear through P15 with the
* controller's levels typed in, so phase_gen makes every switch edge. The
* input of +0.7 V gives d = +1, +1 and +1 and residues of 0.6, 0.4 and 0 V,
* and the chopper's swap into P14 moves the amplifier's own outputs by 1.0 V.
.include $ROOT/cells/adc_core.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option reltol=1e-4
.options klu

.param tper=416.6667n t0=50n vin=0.7

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefp refp_src 0 1.3
vrefn refn_src 0 0.5
rrefp refp_src refp 50
rrefn refn_src refn 50
crefp refp 0 100p
crefn refn 0 100p

* INPUT THROUGH THE CHANNEL MULTIPLEXER
vinp vinp_src 0 {0.9+vin/2}
vinn vinn_src 0 {0.9-vin/2}
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

* CLOCK
* rises at t0 + n tper, the start of each odd phase
vddbench vddb 0 {vdd}
vclk clk_src 0 pulse({vdd} 0 {t0} 1n 1n {tper/2-1n} {tper})
xclkbuf clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__inv_4

* CONTROLLER LEVELS
* As the controller sets them, 0.1 ns after the clock edge half a cycle
* ahead of the phase they gate. Cycle n starts at t0 + n tper. Cycle 0 is
* P21 and P22 (clr), cycle 1 P11 and P12 (mux), cycle 2 P13 and P14 and
* cycle 3 P15.
vclr clr 0 pwl(0 0 {t0+0.1n} 0 {t0+0.2n} {vdd} {t0+tper+0.1n} {vdd} {t0+tper+0.2n} 0)
vmux mux 0 pwl(0 0 {t0+tper+0.1n} 0 {t0+tper+0.2n} {vdd} {t0+2*tper+0.1n} {vdd} {t0+2*tper+0.2n} 0)
vconvo conv_o 0 pwl(0 0 {t0+1.5*tper+0.1n} 0 {t0+1.5*tper+0.2n} {vdd} {t0+3.5*tper+0.1n} {vdd} {t0+3.5*tper+0.2n} 0)
vconve conv_e 0 pwl(0 0 {t0+2*tper+0.1n} 0 {t0+2*tper+0.2n} {vdd} {t0+3*tper+0.1n} {vdd} {t0+3*tper+0.2n} 0)

* CONVERTER
xcore vinp vinn refp refn clk conv_o conv_e clr mux cmp_hi cmp_lo vdd 0 adc_core
ccmphi cmp_hi 0 5f
ccmplo cmp_lo 0 5f

.control
set num_threads=1
save xcore.outp xcore.outn xcore.a_dp xcore.a_dn xcore.b_dp xcore.b_dn vinp vinn
tran 0.1n 1510n 0 5n
let residue = v(xcore.outp) - v(xcore.outn)
let vin = v(vinp) - v(vinn)
let a_dp = v(xcore.a_dp)
let a_dn = v(xcore.a_dn)
let b_dp = v(xcore.b_dp)
let b_dn = v(xcore.b_dn)
meas tran input_v find vin at=880n
linearize residue vin a_dp a_dn b_dp b_dn
set wr_singlescale
set wr_vecnames
option numdgt=8
wrdata mdac.txt residue vin a_dp a_dn b_dp b_dn
echo "mdac done"
.endc
.end
