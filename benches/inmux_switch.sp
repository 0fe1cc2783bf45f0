Binmod input switch matrix break-before-make, charge between channels and the supply ramp

* supply
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vcm cm 0 0.6

* SEL0 and CHOP through 100 Ohm, 1 ns edges: channel 0 to 1 at 20 ns, CHOP
* up at 170 ns, channel 1 to 0 at 320 ns, CHOP down at 470 ns
vsel0 sel0_src 0 pwl 0 0 20n 0 21n {vdd} 320n {vdd} 321n 0
vchop chop_src 0 pwl 0 0 170n 0 171n {vdd} 470n {vdd} 471n 0
rsel0 sel0_src sel0 100
rchop chop_src chop 100

* Conduction probes: six matrices on SEL0 and CHOP, two at each pin level.
* The levels 0.1 and 1.1 V are the pins of two channels at opposite full
* scale, and 0.6 V is where an output node passes between them. The pins of
* channels 0 and 1 and INN sit at the level, and INP 10 mV below it in one
* matrix and 10 mV above it in the other. The difference of a P pin's
* currents is then its straight gate's conductance times 20 mV, and that of
* an N pin's its crossed gate's. The other gate of each pin, to INN, sees the
* same bias in both matrices, so its channel charge cancels. With the pins
* moved instead, a crossed gate turning on read as 10 to 20 uS on the
* straight gate of the same pin. The probe pins have no 1 kOhm because they
* carry no signal.
vpin_lo pin_lo 0 0.1
vout_up_lo out_up_lo 0 0.09
v0p_up_lo pin_lo 0p_up_lo 0
v0n_up_lo pin_lo 0n_up_lo 0
v1p_up_lo pin_lo 1p_up_lo 0
v1n_up_lo pin_lo 1n_up_lo 0
xprobe_up_lo 0p_up_lo 0n_up_lo 1p_up_lo 1n_up_lo cm cm cm cm sel0 0 chop out_up_lo pin_lo vdd 0 binmod_inmux
vout_dn_lo out_dn_lo 0 0.11
v0p_dn_lo pin_lo 0p_dn_lo 0
v0n_dn_lo pin_lo 0n_dn_lo 0
v1p_dn_lo pin_lo 1p_dn_lo 0
v1n_dn_lo pin_lo 1n_dn_lo 0
xprobe_dn_lo 0p_dn_lo 0n_dn_lo 1p_dn_lo 1n_dn_lo cm cm cm cm sel0 0 chop out_dn_lo pin_lo vdd 0 binmod_inmux

vpin_mid pin_mid 0 0.6
vout_up_mid out_up_mid 0 0.59
v0p_up_mid pin_mid 0p_up_mid 0
v0n_up_mid pin_mid 0n_up_mid 0
v1p_up_mid pin_mid 1p_up_mid 0
v1n_up_mid pin_mid 1n_up_mid 0
xprobe_up_mid 0p_up_mid 0n_up_mid 1p_up_mid 1n_up_mid cm cm cm cm sel0 0 chop out_up_mid pin_mid vdd 0 binmod_inmux
vout_dn_mid out_dn_mid 0 0.61
v0p_dn_mid pin_mid 0p_dn_mid 0
v0n_dn_mid pin_mid 0n_dn_mid 0
v1p_dn_mid pin_mid 1p_dn_mid 0
v1n_dn_mid pin_mid 1n_dn_mid 0
xprobe_dn_mid 0p_dn_mid 0n_dn_mid 1p_dn_mid 1n_dn_mid cm cm cm cm sel0 0 chop out_dn_mid pin_mid vdd 0 binmod_inmux

vpin_hi pin_hi 0 1.1
vout_up_hi out_up_hi 0 1.09
v0p_up_hi pin_hi 0p_up_hi 0
v0n_up_hi pin_hi 0n_up_hi 0
v1p_up_hi pin_hi 1p_up_hi 0
v1n_up_hi pin_hi 1n_up_hi 0
xprobe_up_hi 0p_up_hi 0n_up_hi 1p_up_hi 1n_up_hi cm cm cm cm sel0 0 chop out_up_hi pin_hi vdd 0 binmod_inmux
vout_dn_hi out_dn_hi 0 1.11
v0p_dn_hi pin_hi 0p_dn_hi 0
v0n_dn_hi pin_hi 0n_dn_hi 0
v1p_dn_hi pin_hi 1p_dn_hi 0
v1n_dn_hi pin_hi 1n_dn_hi 0
xprobe_dn_hi 0p_dn_hi 0n_dn_hi 1p_dn_hi 1n_dn_hi cm cm cm cm sel0 0 chop out_dn_hi pin_hi vdd 0 binmod_inmux

* Supply ramp: one more matrix on channel 0, channels 0 and 1 at opposite
* full scale through 1 kOhm a side, the filter as the load. Its VDD is swept
* from 0 before the transient, and it sits at the corner's VDD during it.
vramp ramp_src 0 {vdd}
rramp ramp_src ramp 1
vrdac rdac 0 {vref/2}
vr0p rhigh 0 1.1
vr0n rlow 0 0.1
rr0p rhigh rin0p 1k
rr0n rlow rin0n 1k
rr1p rlow rin1p 1k
rr1n rhigh rin1n 1k
rr2p cm rin2p 1k
rr2n cm rin2n 1k
rr3p cm rin3p 1k
rr3n cm rin3n 1k
xramp rin0p rin0n rin1p rin1n rin2p rin2n rin3p rin3n 0 0 0 rinp rinn ramp 0 binmod_inmux
xlframp rinp rinn rdac rdac routp routn 0 binmod_lf

.control
* Supply ramp first, taken as a sweep of the ramp matrix's VDD in 10 mV steps,
* the limit of a slow ramp. The channels have parted once the current from
* the high pins of one channel into the low pins of the other stays below
* 1 uA, which is 1 mV across a 1 kOhm source (0.05 % FS). The results are
* kept as variables because the transient starts a new plot.
set ok = 1
op
let vdd_top = v(vdd_src)
dc vramp 0 $&vdd_top 10m
let cross = max(0, min((1.1 - v(rin0p)) / 1k, (v(rin1p) - 0.1) / 1k)) + max(0, min((1.1 - v(rin1n)) / 1k, (v(rin0n) - 0.1) / 1k))
let cross_peak_ua = vecmax(cross) * 1e6
let vdd_part = -1
meas dc vdd_part when cross=1u fall=last
if vdd_part < 0 | cross[length(cross) - 1] > 1u
  echo "inmux_switch: the channels did not part during the ramp"
  set ok = 0
end
write inmux_ramp.raw v(ramp) cross
set vdd_part = "$&vdd_part"
set cross_peak_ua = "$&cross_peak_ua"

* The truncation error sets the step near each edge. The 1 ns limit only
* acts between edges, where the conductances settle slowly, and a 0.2 ns
* limit moved no gap by more than 0.04 ns at tt_1v20_27.
tran 20p 620n 0 1n

* conduction of each probed gate, by pin level: g_lo_s0 is channel 0's
* straight gate at 0.1 V, g_hi_x1 channel 1's crossed gate at 1.1 V
foreach level lo mid hi
  let g_{$level}_s0 = (i(v0p_up_{$level}) - i(v0p_dn_{$level})) / 20m
  let g_{$level}_x0 = (i(v0n_up_{$level}) - i(v0n_dn_{$level})) / 20m
  let g_{$level}_s1 = (i(v1p_up_{$level}) - i(v1p_dn_{$level})) / 20m
  let g_{$level}_x1 = (i(v1n_up_{$level}) - i(v1n_dn_{$level})) / 20m
end

* Each change has a gate that turns off and one that turns on. A gate is off
* below 10 % of its own conduction just before the edge, and on above 10 % of
* its conduction 145 ns later, which is within 4 % of its final value at
* ss_1v08_125, the slowest corner. Changes 1 and 3 are of SEL, 2 and 4 of CHOP.
let first = 20n
let period = 150n
let window = 145n
let gap_sel_ns = 1e3
let gap_chop_ns = 1e3
foreach event 1 2 3 4
  if $event = 1
    set old = s0
    set new = s1
  end
  if $event = 2
    set old = s1
    set new = x1
  end
  if $event = 3
    set old = x1
    set new = x0
  end
  if $event = 4
    set old = x0
    set new = s0
  end
  let t_edge = first + ($event - 1) * period
  let t_next = t_edge + window
  let t_off = 0
  let t_on = 1
  foreach level lo mid hi
    let g_old = g_{$level}_{$old}
    let g_new = g_{$level}_{$new}
    let old_on = -1
    let new_on = -1
    meas tran old_on find g_old at=$&t_edge
    meas tran new_on find g_new at=$&t_next
    let old_level = 0.1 * old_on
    let new_level = 0.1 * new_on
    let t_old = -1
    let t_new = -1
    meas tran t_old when g_old=$&old_level fall=last from=$&t_edge to=$&t_next
    meas tran t_new when g_new=$&new_level rise=1 from=$&t_edge to=$&t_next
    if old_on <= 0 | new_on <= 0 | t_old < 0 | t_new < 0
      echo "inmux_switch: a measure failed at change $event, level $level"
      set ok = 0
    else
      let t_off = max(t_off, t_old)
      let t_on = min(t_on, t_new)
      let gap_level_ns = (t_new - t_old) * 1e9
      let off_ns = (t_old - t_edge) * 1e9
      let on_ns = (t_new - t_edge) * 1e9
      echo "inmux_switch: change $event at $level, gate $old off at $&off_ns ns, gate $new on at $&on_ns ns, gap $&gap_level_ns ns"
    end
  end
  let gap_ns = (t_on - t_off) * 1e9
  if $event % 2 = 1
    let gap_sel_ns = min(gap_sel_ns, gap_ns)
  else
    let gap_chop_ns = min(gap_chop_ns, gap_ns)
  end
end
let gap_ns = min(gap_sel_ns, gap_chop_ns)

* Charge between channels. While a gate that turns off and the one that turns
* on both conduct, a source at one end of full scale drives the other through
* the two gates in series and both 1 kOhm sources. Pin currents can't show
* this on a change of CHOP, where both pins of the channel carry current
* anyway, so we integrate 1 V over that path's resistance, with each gate at
* the highest of its three probed conductions. The path's steady conduction
* after the change (the off gate's leakage, large at 125 C with a pin above
* VDD) is taken out, so what remains belongs to the change. Near each edge the
* probes read up to tens of uS on a gate that is still off, which is their
* numerical residue rather than conduction, so the figure is an upper bound.
let charge_fc = 0
let steady_ns = 0
foreach event 1 2 3 4
  if $event = 1
    set old = s0
    set new = s1
  end
  if $event = 2
    set old = s1
    set new = x1
  end
  if $event = 3
    set old = x1
    set new = x0
  end
  if $event = 4
    set old = x0
    set new = s0
  end
  let g_old = max(max(g_lo_{$old}, g_mid_{$old}), max(g_hi_{$old}, 1e-15))
  let g_new = max(max(g_lo_{$new}, g_mid_{$new}), max(g_hi_{$new}, 1e-15))
  let through = 1 / (1 / g_old + 1 / g_new + 2k)
  let t_edge = first + ($event - 1) * period
  let t_next = t_edge + window
  let q = -1
  let steady = -1
  meas tran q integ through from=$&t_edge to=$&t_next
  meas tran steady find through at=$&t_next
  if q < 0 | steady < 0
    echo "inmux_switch: no charge measured at change $event"
    set ok = 0
  end
  let q_fc = max(q - steady * window, 0) * 1e15
  let steady_change_ns = steady * 1e9
  let in_window = (time ge t_edge) * (time le t_next)
  let through_{$event} = through * in_window
  let peak_s = vecmax(through_{$event})
  let peak_at = vecmax((through_{$event} ge peak_s) * time)
  echo "inmux_switch: change $event passes at most $&q_fc fC besides $&steady_change_ns nS of steady conduction, path at most $&peak_s S at $&peak_at s"
  let charge_fc = max(charge_fc, q_fc)
  let steady_ns = max(steady_ns, steady_change_ns)
end

* waveforms of the probed conductances, for a look when a figure is odd
write inmux_switch.raw time g_lo_s0 g_mid_s0 g_hi_s0 g_lo_x0 g_mid_x0 g_hi_x0 g_lo_s1 g_mid_s1 g_hi_s1 g_lo_x1 g_mid_x1 g_hi_x1 through_1 through_2 through_3 through_4 v(sel0) v(chop)
let vdd_part = $vdd_part
let cross_peak_ua = $cross_peak_ua
if $ok > 0
  print gap_sel_ns gap_chop_ns gap_ns charge_fc steady_ns vdd_part cross_peak_ua
end

* own CPU time, for the CPU table
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
