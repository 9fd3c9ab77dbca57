adc_dc whole converter converting eight DC inputs
* The controller runs in Icarus through d_cosim. Each input is held from
* early in the previous conversion's amplify phases until after its own
* sampling edge, and a near full-scale input follows the opposite one.
.include $ROOT/cells/adc_core.spice
.include $ROOT/cells/mdac_switches.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param tper=416.6667n t1={200n+tper}
.param vin1=-0.7812 vin2=0.7734 vin3=-0.5 vin4=0.52 vin5=-0.2617 vin6=0.1289 vin7=-0.0195 vin8=0.3359

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
vrefp refp_src 0 1.3
vrefn refn_src 0 0.5
rrefp refp_src refp_dec 50
rrefn refn_src refn_dec 50
crefp refp_dec 0 100p
crefn refn_dec 0 100p
vsrefp refp_dec refp 0
vsrefn refn_dec refn 0

* INPUT THROUGH THE CHANNEL MULTIPLEXER
vinp vinp_src 0 pwl(0 {0.9+vin1/2}
+ {t1+6.25*tper} {0.9+vin1/2} {t1+6.25*tper+2n} {0.9+vin2/2}
+ {t1+18.25*tper} {0.9+vin2/2} {t1+18.25*tper+2n} {0.9+vin3/2}
+ {t1+30.25*tper} {0.9+vin3/2} {t1+30.25*tper+2n} {0.9+vin4/2}
+ {t1+42.25*tper} {0.9+vin4/2} {t1+42.25*tper+2n} {0.9+vin5/2}
+ {t1+54.25*tper} {0.9+vin5/2} {t1+54.25*tper+2n} {0.9+vin6/2}
+ {t1+66.25*tper} {0.9+vin6/2} {t1+66.25*tper+2n} {0.9+vin7/2}
+ {t1+78.25*tper} {0.9+vin7/2} {t1+78.25*tper+2n} {0.9+vin8/2})
vinn vinn_src 0 pwl(0 {0.9-vin1/2}
+ {t1+6.25*tper} {0.9-vin1/2} {t1+6.25*tper+2n} {0.9-vin2/2}
+ {t1+18.25*tper} {0.9-vin2/2} {t1+18.25*tper+2n} {0.9-vin3/2}
+ {t1+30.25*tper} {0.9-vin3/2} {t1+30.25*tper+2n} {0.9-vin4/2}
+ {t1+42.25*tper} {0.9-vin4/2} {t1+42.25*tper+2n} {0.9-vin5/2}
+ {t1+54.25*tper} {0.9-vin5/2} {t1+54.25*tper+2n} {0.9-vin6/2}
+ {t1+66.25*tper} {0.9-vin6/2} {t1+66.25*tper+2n} {0.9-vin7/2}
+ {t1+78.25*tper} {0.9-vin7/2} {t1+78.25*tper+2n} {0.9-vin8/2})
rinp vinp_src vinp 1k
rinn vinn_src vinn 1k

* CLOCK
* The bench's own supply feeds the clock buffer, which is not the IP's.
vddbench vddb 0 {vdd}
vclk clk_src 0 pulse({vdd} 0 200n 1n 1n {tper/2-1n} {tper})
xclkbuf clk_src 0 0 vddb vddb clk sky130_fd_sc_hd__inv_4
vrst rst_src 0 pwl(0 0 400n 0 401n {vdd})

* CONVERTER
xcore vinp vinn refp refn clk conv_o conv_e clr mux cmp_hi cmp_lo vdd 0 adc_core

* CONTROLLER
* every bridge delay is explicit and short, so that a race between a level
* and a phase would show in the codes
ain [clk rst_src cmp_hi cmp_lo] [dclk drst dhi dlo] tobits
.model tobits adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1e-10 fall_delay=1e-10
actl [dclk drst dhi dlo] [dconv_o dconv_e dclr dmux dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] controller
.model controller d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc_ctrl.vvp"] delay=1e-10
aout [dconv_o dconv_e dclr dmux] [conv_o conv_e clr mux] tolevels
.model tolevels dac_bridge out_low=0 out_high={vdd} t_rise=1e-10 t_fall=1e-10
acode [dvalid dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] [valid_o code9 code8 code7 code6 code5 code4 code3 code2 code1 code0] observe
.model observe dac_bridge out_low=0 out_high=1 t_rise=1e-10 t_fall=1e-10

.save v(vinp_src) v(vinn_src) v(mux) v(valid_o) v(code9) v(code8) v(code7) v(code6) v(code5)
+ v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd) i(vdd) i(vsrefp) i(vsrefn) v(refp) v(refn)
+ v(xcore.outp) v(xcore.outn) v(xcore.cinp) v(xcore.cinn) v(xcore.thr_hi) v(xcore.thr_lo) v(xcore.cmp_clk)

.options klu
.tran 0.5n {t1+96*tper+50n} 0 5n

.control
set num_threads=1
run
let vin = v(vinp_src) - v(vinn_src)
let valid = v(valid_o)
let code9 = v(code9)
let code8 = v(code8)
let code7 = v(code7)
let code6 = v(code6)
let code5 = v(code5)
let code4 = v(code4)
let code3 = v(code3)
let code2 = v(code2)
let code1 = v(code1)
let code0 = v(code0)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata adc_dc.txt vin mux valid code9 code8 code7 code6 code5 code4 code3 code2 code1 code0

* power over seven whole conversions, every supply and reference pin
let psupply = -v(vdd) * i(vdd)
let preference = v(refp) * i(vsrefp) + v(refn) * i(vsrefn)
meas tran supply_w avg psupply from=5616.667n to=40616.667n
meas tran reference_w avg preference from=5616.667n to=40616.667n
let power = (supply_w + reference_w) * 1e6
echo "power_uw = $&power"

* COMMON MODE AT THE STROBES
* The comparators' trip points move by twice the distance between the
* common mode of their inputs and that of their thresholds. The distance is
* read 1 ns before each strobe rises, ahead of the comparators' own kickback,
* and its largest value is taken over the strobes whose decisions the
* controller keeps, at the ends of P12 to P21, after the first conversion.
let strobe_cm = (v(xcore.cinp) + v(xcore.cinn) - v(xcore.thr_hi) - v(xcore.thr_lo))/2
let strobe = v(xcore.cmp_clk)
let half = v(vdd)[0]/2
set half = "$&half"
linearize strobe_cm strobe
let last = length(time) - 1
let phase = (time[2,last] - 616.6667n)/208.3333n
let step = phase - 24*floor(phase/24)
let kept = (step ge 12) * (step lt 22) * (phase gt 24)
let rising = kept * (strobe[2,last] gt $half) * (strobe[1,last-1] le $half)
let strobes = mean(rising)*length(rising)
let strobe_cm_mv = 1e3*vecmax(rising*abs(strobe_cm[0,last-2]))
echo "strobes = $&strobes"
echo "strobe_cm_mv = $&strobe_cm_mv"
.endc
.end
