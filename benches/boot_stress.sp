boot_switch device voltages over converter phases at both ends of the signal range
* Each switch passes one end of the range onto a 0.5 pF plate in alternate
* phases, and a reference tgate drives that plate to the other end in the
* phases between, as the MDAC's bottom plates see it. Every line is driven
* as in the converter, by a kit gate into the phase generator's driver for
* its kind of switch, with the non-overlap of the phase generator. Each line
* carries two switches, as each MDAC line does, and the wire of the
* capacitor array.
.include $ROOT/cells/phase_gen.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param half=208.333n gap=2n

* SUPPLY
vdd vdd 0 {vdd}
vddbench vddb 0 {vdd}

* PHASES
* The switch closes in the second phase of each period and the tgate in the
* first. Both sources are inverted, since the kit gate inverts once more.
vswitch switch_src 0 pulse({vdd} 0 {half+gap} 1n 1n {half-2*gap} {2*half})
vplate plate_src 0 pulse({vdd} 0 {gap} 1n 1n {half-2*gap} {2*half})
xswitchgate switch_src 0 0 vddb vddb switch_in sky130_fd_sc_hd__inv_1
xswitchdriver switch_in en enb vddb 0 phase_gen_driver
xplategate plate_src 0 0 vddb vddb plate_in sky130_fd_sc_hd__inv_1
xplatedriver plate_in plate_en plate_enb vddb 0 phase_gen_tgate_driver
cwen en 0 5f
cwplate plate_en 0 5f

* SIGNAL AND REFERENCE LEVELS
vlow low 0 0.5
vhigh high 0 1.3
vtop top 0 0.6 $ vcmi

* SWITCH AT 0.5 V
xlow low plate_low en enb vdd 0 boot_switch
xreflow high plate_low plate_en plate_enb vdd 0 tgate wn=8 wp=16
xclow top plate_low sky130_fd_pr__cap_mim_m3_1 w=16 l=16
cplow plate_low 0 8f

* SWITCH AT 1.3 V
xhigh high plate_high en enb vdd 0 boot_switch
xrefhigh low plate_high plate_en plate_enb vdd 0 tgate wn=8 wp=16
xchigh top plate_high sky130_fd_pr__cap_mim_m3_1 w=16 l=16
cphigh plate_high 0 8f

.option method=gear
.control
set num_threads=1
save vdd low high plate_low plate_high en enb
+ xlow.gate xlow.top xlow.bottom xlow.control xlow.middle
+ xhigh.gate xhigh.top xhigh.bottom xhigh.control xhigh.middle
tran 0.02n 1.3u 0 0.02n

let points = length(time)
let complete = 1
if time[points - 1] lt 1.299u
  let complete = 0
end

* DEVICE VOLTAGES
* Each pair is one device's gate-source, gate-drain or drain-source voltage,
* in the order of the cell's devices.
let worst_vgs = 0
let worst_vgd = 0
let worst_vds = 0
set local_gate = .gate
set local_top = .top
set local_bottom = .bottom
set local_control = .control
set local_middle = .middle
foreach side low high
  let a = v($side)
  let b = v(plate_$side)
  let vdd = v(vdd)
  let vss = 0 * time
  let en = v(en)
  let enb = v(enb)
  let gate = v(x$side$local_gate)
  let top = v(x$side$local_top)
  let bottom = v(x$side$local_bottom)
  let control = v(x$side$local_control)
  let middle = v(x$side$local_middle)
  foreach pair gate-b enb-vss gate-top control-gate gate-bottom en-bottom en-control enb-middle vdd-middle
    let peak = vecmax(abs($pair))
    if peak gt worst_vgs
      let worst_vgs = peak
      set vgs_at = "x$side $pair"
    end
  end
  foreach pair gate-a enb-bottom gate-vdd control-top en-control gate-control en-vdd enb-vdd vdd-gate enb-middle
    let peak = vecmax(abs($pair))
    if peak gt worst_vgd
      let worst_vgd = peak
      set vgd_at = "x$side $pair"
    end
  end
  foreach pair a-b bottom-vss vdd-top top-gate a-bottom control-bottom vdd-control vdd-middle gate-middle middle-vss
    let peak = vecmax(abs($pair))
    if peak gt worst_vds
      let worst_vds = peak
      set vds_at = "x$side $pair"
    end
  end
end
let worst = worst_vgs
if worst_vgd gt worst
  let worst = worst_vgd
end
if worst_vds gt worst
  let worst = worst_vds
end
echo "largest gate-source voltage across $vgs_at"
echo "largest gate-drain voltage across $vgd_at"
echo "largest drain-source voltage across $vds_at"

if complete eq 1
  echo "boot_vgs_v = $&worst_vgs"
  echo "boot_vgd_v = $&worst_vgd"
  echo "boot_vds_v = $&worst_vds"
  echo "boot_stress_v = $&worst"
else
  echo "boot_vgs_v = failed"
  echo "boot_vgd_v = failed"
  echo "boot_vds_v = failed"
  echo "boot_stress_v = failed"
end
.endc
.end
