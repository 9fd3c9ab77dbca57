residue settling and static error of the MDAC in the converter's own sequence
* adc_core runs three short conversions, each from set B's clear through
* P13 to P15, with the controller's levels typed in. The inputs +0.79 V,
* -0.79 V and +0.19 V give full-scale residues with d = +1 and -1, the
* chopper's swap in P14 (the amplifier's outputs move by r1 + r2, about
* 1.5 V) and d = 0 steps.
.include $ROOT/cells/adc_core.spice
.include $ROOT/cells/mdac_switches.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.option reltol=1e-4
.options klu

.param tper=416.6667n t0=200n
.param vin1=0.79 vin2=-0.79 vin3=0.19

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefp refp_src 0 1.3
vrefn refn_src 0 0.5
rrefp refp_src refp 50
rrefn refn_src refn 50
crefp refp 0 100p
crefn refn 0 100p

* INPUT THROUGH THE CHANNEL MULTIPLEXER
* Each input changes early in the clear phase, while set A tracks.
vinp vinp_src 0 pwl(0 {0.9+vin1/2}
+ {t0+3.5*tper+10n} {0.9+vin1/2} {t0+3.5*tper+12n} {0.9+vin2/2}
+ {t0+6.5*tper+10n} {0.9+vin2/2} {t0+6.5*tper+12n} {0.9+vin3/2})
vinn vinn_src 0 pwl(0 {0.9-vin1/2}
+ {t0+3.5*tper+10n} {0.9-vin1/2} {t0+3.5*tper+12n} {0.9-vin2/2}
+ {t0+6.5*tper+10n} {0.9-vin2/2} {t0+6.5*tper+12n} {0.9-vin3/2})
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
* P21 and P22 (clr), cycle 1 P11 and P12 (mux), cycle 2 P13 and P14, cycle 3
* P15 and a clear in place of P16. Cycles 4 to 6 and 7 to 9 repeat 1 to 3.
vclr clr 0 pwl(0 0 {t0+0.1n} 0 {t0+0.2n} {vdd} {t0+tper+0.1n} {vdd} {t0+tper+0.2n} 0
+ {t0+3*tper+0.1n} 0 {t0+3*tper+0.2n} {vdd} {t0+4*tper+0.1n} {vdd} {t0+4*tper+0.2n} 0
+ {t0+6*tper+0.1n} 0 {t0+6*tper+0.2n} {vdd} {t0+7*tper+0.1n} {vdd} {t0+7*tper+0.2n} 0)
vmux mux 0 pwl(0 0 {t0+tper+0.1n} 0 {t0+tper+0.2n} {vdd} {t0+2*tper+0.1n} {vdd} {t0+2*tper+0.2n} 0
+ {t0+4*tper+0.1n} 0 {t0+4*tper+0.2n} {vdd} {t0+5*tper+0.1n} {vdd} {t0+5*tper+0.2n} 0
+ {t0+7*tper+0.1n} 0 {t0+7*tper+0.2n} {vdd} {t0+8*tper+0.1n} {vdd} {t0+8*tper+0.2n} 0)
vconvo conv_o 0 pwl(0 0 {t0+1.5*tper+0.1n} 0 {t0+1.5*tper+0.2n} {vdd} {t0+3.5*tper+0.1n} {vdd} {t0+3.5*tper+0.2n} 0
+ {t0+4.5*tper+0.1n} 0 {t0+4.5*tper+0.2n} {vdd} {t0+6.5*tper+0.1n} {vdd} {t0+6.5*tper+0.2n} 0
+ {t0+7.5*tper+0.1n} 0 {t0+7.5*tper+0.2n} {vdd} {t0+9.5*tper+0.1n} {vdd} {t0+9.5*tper+0.2n} 0)
vconve conv_e 0 pwl(0 0 {t0+2*tper+0.1n} 0 {t0+2*tper+0.2n} {vdd} {t0+3*tper+0.1n} {vdd} {t0+3*tper+0.2n} 0
+ {t0+5*tper+0.1n} 0 {t0+5*tper+0.2n} {vdd} {t0+6*tper+0.1n} {vdd} {t0+6*tper+0.2n} 0
+ {t0+8*tper+0.1n} 0 {t0+8*tper+0.2n} {vdd} {t0+9*tper+0.1n} {vdd} {t0+9*tper+0.2n} 0)

* CONVERTER
xcore vinp vinn refp refn clk conv_o conv_e clr mux cmp_hi cmp_lo vdd 0 adc_core
ccmphi cmp_hi 0 5f
ccmplo cmp_lo 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save xcore.outp xcore.outn xcore.a_dp xcore.a_dn xcore.b_dp xcore.b_dn

tran 0.1n 4180n 0 0.5n
let residue = v(xcore.outp) - v(xcore.outn)
wrdata residue.txt residue

* STATIC ERROR OF EACH AMPLIFICATION
* The final residue of each amplifying phase against 2 r - d Vref, with r
* the input or the previous final residue, d read from the DAC switch lines
* in mid-phase (lines swing the supply, so 0.8 V is mid-way at every
* corner), and Vref and vin from the bench's sources. A measure that finds
* nothing keeps its last value in a loop, so each starts from a value that
* no run can give.
let vref = 0.8
let tper = 416.6667e-9
let worst = 0
let step = 0
foreach start 2 5 8
  let t13 = 200e-9 + $start * tper
  if $start = 2
    let vin = 0.79
  end
  if $start = 5
    let vin = -0.79
  end
  if $start = 8
    let vin = 0.19
  end
  let previous = vin
  foreach phase 0 1 2
    let t_start = t13 + $phase * tper / 2
    let t_end = t_start + tper / 2
    let t_mid = t_start + tper / 4
    let dp = -100
    let dn = -100
    let final = 1e3
    if $phase = 1
      meas tran dp find v(xcore.b_dp) at=$&t_mid
      meas tran dn find v(xcore.b_dn) at=$&t_mid
    else
      meas tran dp find v(xcore.a_dp) at=$&t_mid
      meas tran dn find v(xcore.a_dn) at=$&t_mid
    end
    meas tran final find residue at=$&t_end
    if (dp lt -10) or (dn lt -10) or (final gt 100)
      echo "static_error_mv = failed"
      quit 1
    end
    let d = (dp gt 0.8) - (dn gt 0.8)
    let ideal = 2 * previous - d * vref
    let error = (final - ideal) * 1e3
    let step = step + 1
    echo "step $&step: d = $&d, final $&final V, ideal $&ideal V, static error $&error mV"
    if abs(error) gt worst
      let worst = abs(error)
    end
    let previous = final
  end
end
echo "static_error_mv = $&worst"

* SLEW OF THE FIRST STEP
* from 20% to 80% of the P13 step of the first input, given per side
let r13 = 2 * 0.79 - 0.8
meas tran slew_start when residue=0.2*r13 rise=1 from=1033n to=1240n
meas tran slew_end when residue=0.8*r13 rise=1 from=1033n to=1240n
let slew = 0.3 * r13 / (slew_end - slew_start) / 1e6
echo "slew_vus = $&slew"
.endc
.end
