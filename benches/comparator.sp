comparator decision time, decisions, kickback, energy and trip points

.param tev=4n search=0 side=1 xsearch=0 trip_hi=0 trip_lo=0 incm=0.9

* SUPPLIES
vdut vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* CLOCK
* the comparators evaluate while clk is high, 30 ns into each 50 ns case
vstrobe strobe_b 0 pulse({vdd} 0 30n 0.2n 0.2n {tev} 50n)
xdrv_p clk strobe_b vdrive vdrive sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrv_n clk strobe_b 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
cw_clk clk 0 5f

* INPUT CASES
* differential input, one value per 50 ns case, stepped 2 ns into the case
* the 10 mV cases sit around each comparator's own trip point, so they hold under mismatch
vcase cased 0 pwl(
+ 0n -0.80
+ 52n -0.80 53n {0.21+trip_hi}
+ 102n {0.21+trip_hi} 103n {0.19+trip_hi}
+ 152n {0.19+trip_hi} 153n {-0.19+trip_lo}
+ 202n {-0.19+trip_lo} 203n {-0.21+trip_lo}
+ 252n {-0.21+trip_lo} 253n {-0.19+trip_lo}
+ 302n {-0.19+trip_lo} 303n 0.50
+ 352n 0.50 353n -0.10
+ 402n -0.10 403n 0.10
+ 452n 0.10 453n -0.50
+ 502n -0.50 503n 0.80
+ 552n 0.80 553n -0.80
+ 602n -0.80 603n {0.21+trip_hi}
+ 652n {0.21+trip_hi} 653n {-0.21+trip_lo}
+ 702n {-0.21+trip_lo} 703n {0.19+trip_hi}
+ 752n {0.19+trip_hi} 753n {0.21+trip_hi} )

* trip point search holds the input at one threshold plus xsearch
vsearch searchd 0 {side*0.2 + xsearch}
bdiff diff 0 v = {search} > 0.5 ? v(searchd) : v(cased)
binp inp_src 0 v = {incm} + v(diff)/2
binn inn_src 0 v = {incm} - v(diff)/2
rinp inp_src inp 1k
rinn inn_src inn 1k
cw_inp inp 0 10f
cw_inn inn 0 10f

* THRESHOLDS
* ladder taps seen through about 40 kohm with their decoupling
vthr_hi thr_hi_src 0 1.0
vthr_lo thr_lo_src 0 0.8
rthr_hi thr_hi_src thr_hi 40k
rthr_lo thr_lo_src thr_lo 40k
cthr_hi thr_hi 0 1p
cthr_lo thr_lo 0 1p

* COMPARATORS
xhi inp inn thr_hi thr_lo clk hi_outp hi_outn vdd 0 comparator
xlo inp inn thr_lo thr_hi clk lo_outp lo_outn vdd 0 comparator
cl_hi_p hi_outp 0 10f
cl_hi_n hi_outn 0 10f
cl_lo_p lo_outp 0 10f
cl_lo_n lo_outn 0 10f

.ic v(hi_outp)=0 v(hi_outn)={vdd} v(lo_outp)=0 v(lo_outn)={vdd}

.control
set num_threads=1
let supply = @vdut[dc]
let half = supply/2

* TRIP POINTS
* binary search of each threshold over +-512 mV down to 0.25 mV, one strobe per run
* loop vectors live in the const plot, so every search run is destroyed after it is read
* The second pass holds the input 95 mV under the thresholds' common mode,
* the lowest that the residue has reached at a strobe in the converter (design
* notes, comparator), because the trip points move with that difference.
setplot const
alterparam search = 1
foreach cm 0.9 0.805
  alterparam incm = $cm
  foreach which 1 -1
    let x = 0
    let step = 0.256
    let n = 0
    while n lt 11
      alterparam side = $which
      alterparam xsearch = $&x
      reset
      save hi_outp lo_outp
      tran 10p 40n 0 20p
      set searchplot = $curplot
      let last = length(time) - 1
      if $which gt 0
        let level = hi_outp[last]
      else
        let level = lo_outp[last]
      end
      set up = 0
      if level gt half
        set up = 1
      end
      setplot const
      destroy $searchplot
      if $up eq 1
        let x = x - step
      else
        let x = x + step
      end
      let step = step/2
      let n = n + 1
    end
    let offset_mv = 1e3*x
    let trip_mv = 1e3*(x + $which*0.2)
    if $cm eq 0.9
      if $which gt 0
        set fig_offset_hi = $&offset_mv
        alterparam trip_hi = $&x
      else
        set fig_offset_lo = $&offset_mv
        alterparam trip_lo = $&x
      end
    else
      if $which gt 0
        set fig_trip_hi_residue = $&trip_mv
      else
        set fig_trip_lo_residue = $&trip_mv
      end
    end
  end
end
alterparam incm = 0.9
alterparam search = 0
reset


save clk hi_outp hi_outn lo_outp lo_outn inp inn inp_src inn_src thr_hi vdut#branch
tran 10p 800n 0 20p

* DECISION TIMES
* every pair takes both outputs of one decision at 10 mV overdrive, and a failed measure keeps its -1
let d0 = -1
let d1 = -1
let d2 = -1
let d3 = -1
let d4 = -1
let d5 = -1
let d6 = -1
let d7 = -1
let d8 = -1
let d9 = -1
let d10 = -1
let d11 = -1
let d12 = -1
let d13 = -1
meas tran d0 trig v(clk) val=$&half rise=1 td=75n targ v(hi_outp) val=$&half rise=1 td=75n
meas tran d1 trig v(clk) val=$&half rise=1 td=75n targ v(hi_outn) val=$&half fall=1 td=75n
meas tran d2 trig v(clk) val=$&half rise=1 td=125n targ v(hi_outn) val=$&half rise=1 td=125n
meas tran d3 trig v(clk) val=$&half rise=1 td=125n targ v(hi_outp) val=$&half fall=1 td=125n
meas tran d4 trig v(clk) val=$&half rise=1 td=225n targ v(lo_outn) val=$&half rise=1 td=225n
meas tran d5 trig v(clk) val=$&half rise=1 td=225n targ v(lo_outp) val=$&half fall=1 td=225n
meas tran d6 trig v(clk) val=$&half rise=1 td=275n targ v(lo_outp) val=$&half rise=1 td=275n
meas tran d7 trig v(clk) val=$&half rise=1 td=275n targ v(lo_outn) val=$&half fall=1 td=275n
meas tran d8 trig v(clk) val=$&half rise=1 td=625n targ v(hi_outp) val=$&half rise=1 td=625n
meas tran d9 trig v(clk) val=$&half rise=1 td=625n targ v(hi_outn) val=$&half fall=1 td=625n
meas tran d10 trig v(clk) val=$&half rise=1 td=675n targ v(lo_outn) val=$&half rise=1 td=675n
meas tran d11 trig v(clk) val=$&half rise=1 td=675n targ v(lo_outp) val=$&half fall=1 td=675n
meas tran d12 trig v(clk) val=$&half rise=1 td=775n targ v(hi_outp) val=$&half rise=1 td=775n
meas tran d13 trig v(clk) val=$&half rise=1 td=775n targ v(hi_outn) val=$&half fall=1 td=775n
compose delays values $&d0 $&d1 $&d2 $&d3 $&d4 $&d5 $&d6 $&d7 $&d8 $&d9 $&d10 $&d11 $&d12 $&d13
let delay_failed = (vecmin(delays) lt 0) + (vecmax(delays) gt 40n)

* ENERGY AND IDLE CURRENT
* fifteen decisions of two comparators, and the precharged state late in a case
let charge = 1
let idle = 1
meas tran charge integ vdut#branch from=50n to=800n
meas tran idle avg vdut#branch from=415n to=428n
let energy_fj = -1e15*charge*supply/30
let idle_na = -1e9*idle
set fig_energy = failed
if charge lt 0
  set fig_energy = $&energy_fj
end
set fig_idle = failed
if idle lt 0.5
  set fig_idle = $&idle_na
end
set fig_decision = failed
if delay_failed eq 0
  let decision_ns = 1e9*vecmax(delays)
  set fig_decision = $&decision_ns
end

* CORRECT DECISIONS
* outputs are read 45 ns into every case on a uniform 10 ps grid
linearize hi_outp hi_outn lo_outp lo_outn inp inn inp_src inn_src thr_hi
compose hi_expect values 0 1 0 0 0 0 1 0 0 0 1 0 1 0 0 1
compose lo_expect values 0 1 1 1 0 1 1 1 1 0 1 0 1 0 1 1
let errors = 0
let k = 0
while k lt 16
  let idx = floor((k*50n + 45n)/10p + 0.5)
  let hp = hi_outp[idx] gt half
  let hn = hi_outn[idx] gt half
  let lp = lo_outp[idx] gt half
  let ln = lo_outn[idx] gt half
  let errors = errors + (hp ne hi_expect[k]) + (hn eq hp) + (lp ne lo_expect[k]) + (ln eq lp)
  let k = k + 1
end

* KICKBACK
* peak input error through 1 kohm while the inputs are held, 8 to 48 ns into each case
let phase = time - 50n*floor(time/50n)
let window = (phase gt 8n) * (phase lt 48n) * (time gt 50n)
let kick_p = vecmax(window*abs(inp - inp_src))
let kick_n = vecmax(window*abs(inn - inn_src))
let kick_diff = vecmax(window*abs((inp - inn) - (inp_src - inn_src)))
let kick_thr = vecmax(window*abs(thr_hi - 1.0))
let kickback_mv = 1e3*kick_p
if kick_n gt kick_p
  let kickback_mv = 1e3*kick_n
end
let kickback_diff_mv = 1e3*kick_diff
let threshold_kick_mv = 1e3*kick_thr
set fig_errors = $&errors
set fig_kick = $&kickback_mv
set fig_kick_diff = $&kickback_diff_mv
set fig_kick_thr = $&threshold_kick_mv

* FIGURES
echo "decision_ns = $fig_decision"
echo "errors = $fig_errors"
echo "energy_fj = $fig_energy"
echo "idle_na = $fig_idle"
echo "kickback_mv = $fig_kick"
echo "kickback_diff_mv = $fig_kick_diff"
echo "threshold_kick_mv = $fig_kick_thr"
echo "offset_hi_mv = $fig_offset_hi"
echo "offset_lo_mv = $fig_offset_lo"
echo "trip_hi_residue_cm_mv = $fig_trip_hi_residue"
echo "trip_lo_residue_cm_mv = $fig_trip_lo_residue"
.endc

.end
