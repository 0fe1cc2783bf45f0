* Binmod self-timed evaluate pulse: DONE to CKE fall, the time-out and the common-mode dip

* supply and clock
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclk clk_src clk 100
xclk clk done cke ckl vdd 0 binmod_clkbuf

* Inputs at 0.30 V through 30 kOhm, as in comp_delay. Decisions at the clock
* rises at 100, 600, ... 2600 ns: -50 mV, the balanced one, +50, -5, -50 and
* +5 mV. The balanced input is the gate times the trial source, which the
* threshold search alters between runs.
.param cm=0.30
vdiff diff 0 pwl(0 -0.05 150n -0.05 151n 0 650n 0 651n 0.05 1150n 0.05 1151n -0.005 1650n -0.005 1651n -0.05 2150n -0.05 2151n 0.005)
vgate gate 0 pwl(0 0 150n 0 151n 1 650n 1 651n 0)
vtrial trial 0 dc 0
einp inp_src 0 vol='cm + (v(diff) + v(gate)*v(trial))/2'
einn inn_src 0 vol='cm - (v(diff) + v(gate)*v(trial))/2'
rinp inp_src inp 30k
rinn inn_src inn 30k
cinp inp 0 10f
cinn inn 0 10f

xcore inp inn cke ckl oaip oain lp ln done q qb vdd 0 binmod_core
cq q 0 25f
cqb qb 0 5f

* Probe on its own supply: a clock buffer whose DONE never arrives, for the
* time-out, and a second core as its load. Its OAI outputs are forced from
* vforce, so a DC sweep gives each first buffer's threshold with the core's
* own sizes and loads. vforce sits at VDD in the transient, where the
* precharge holds the OAI outputs anyway.
vprobe_dd probe_dd 0 {vdd}
xclk_timeout clk 0 cke_timeout ckl_timeout probe_dd 0 binmod_clkbuf
vprobe_cm probe_cm 0 {cm}
vforce force 0 dc {vdd}
xprobe probe_cm probe_cm cke_timeout ckl_timeout force force lp_probe ln_probe done_probe q_probe qb_probe probe_dd 0 binmod_core

* the control block cannot read parameters
vref_dd ref_dd 0 {vdd}

.save v(clk) v(cke) v(ckl) v(done) v(lp) v(ln) v(oaip) v(oain) v(cke_timeout) v(ref_dd) v(force) v(xprobe.x1.outp_b) v(xprobe.x1.outn_b)

.control
* first buffer thresholds, where each buffer's output crosses its input
dc vforce 0 1.4 1m
let gap_p = v(xprobe.x1.outp_b) - v(force)
let gap_n = v(xprobe.x1.outn_b) - v(force)
let buffer_threshold_p_v = 0
let buffer_threshold_n_v = 0
meas dc buffer_threshold_p_v find v(force) when gap_p=0
meas dc buffer_threshold_n_v find v(force) when gap_n=0
print buffer_threshold_p_v buffer_threshold_n_v
set threshold_p = "$&buffer_threshold_p_v"
set threshold_n = "$&buffer_threshold_n_v"

* Comparator threshold after a -50 mV decision, by successive approximation
* on short runs that end at the balanced decision's sampling edge. Plain
* variables carry the bounds, because every run opens a new plot.
set search_low = "-0.003"
set search_high = "0.003"
repeat 12
  let trial_now = ($search_low + $search_high) / 2
  set trial_value = "$&trial_now"
  alter vtrial dc = $trial_value
  tran 10p 0.86u 0 0.1n
  let lp_trial = v(lp)[length(v(lp)) - 1]
  let half_trial = 0.5 * v(ref_dd)[0]
  if lp_trial > half_trial
    set search_high = "$trial_value"
  else
    set search_low = "$trial_value"
  end
end
let balance = ($search_low + $search_high) / 2
set balance_value = "$&balance"
alter vtrial dc = $balance_value

tran 10p 2.9u 0 0.1n

let vdd_now = v(ref_dd)[0]
let half = 0.5 * vdd_now
let low_level = 0.1 * vdd_now
let high_level = 0.9 * vdd_now

* Edges of every decision, with exactly one pulse a cycle, the first one from
* the power-up state. t_done stays 0 where DONE never rose.
let t_clk = vector(6)
let t_cke_rise = vector(6)
let t_cke_fall = vector(6)
let t_done = vector(6) * 0
let pulses_ok = 1
let index = 0
repeat 6
  let number = index + 1
  let t_from = 100n + index * 500n
  let t_to = t_from + 240n
  let t_one = 0
  meas tran t_one when v(clk)=$&half rise=$&number
  let t_clk[index] = t_one
  let t_one = 0
  meas tran t_one when v(cke)=$&half rise=$&number
  let t_cke_rise[index] = t_one
  let t_one = 0
  meas tran t_one when v(cke)=$&half fall=$&number
  let t_cke_fall[index] = t_one
  let done_peak = 0
  meas tran done_peak max v(done) from=$&t_from to=$&t_to
  if done_peak > half
    let t_one = 0
    meas tran t_one when v(done)=$&half rise=1 from=$&t_from to=$&t_to
    let t_done[index] = t_one
  end
  let t_last = 0
  meas tran t_last when v(cke)=$&half rise=last from=$&t_from to=$&t_to
  if t_last > t_cke_rise[index]
    let pulses_ok = 0
  end
  let index = index + 1
end

* lowest losing OAI output while the pulse is high (OAIN loses at +50 and +5 mV)
let rise3 = t_cke_rise[2]
let fall3 = t_cke_fall[2]
let rise4 = t_cke_rise[3]
let fall4 = t_cke_fall[3]
let rise5 = t_cke_rise[4]
let fall5 = t_cke_fall[4]
let rise6 = t_cke_rise[5]
let fall6 = t_cke_fall[5]
let dip3 = vdd_now
let dip4 = vdd_now
let dip5 = vdd_now
let dip6 = vdd_now
meas tran dip3 min v(oain) from=$&rise3 to=$&fall3
meas tran dip4 min v(oaip) from=$&rise4 to=$&fall4
meas tran dip5 min v(oaip) from=$&rise5 to=$&fall5
meas tran dip6 min v(oain) from=$&rise6 to=$&fall6
let oain_dip_v = dip3
if dip6 < oain_dip_v
  let oain_dip_v = dip6
end
let oaip_dip_v = dip4
if dip5 < oaip_dip_v
  let oaip_dip_v = dip5
end
let dip_margin_p_mv = (oaip_dip_v - $threshold_p) * 1e3
let dip_margin_n_mv = (oain_dip_v - $threshold_n) * 1e3
let dip_margin_mv = dip_margin_p_mv
if dip_margin_n_mv < dip_margin_mv
  let dip_margin_mv = dip_margin_n_mv
end
print oaip_dip_v oain_dip_v dip_margin_p_mv dip_margin_n_mv

* DONE to CKE fall and the pulse width, worst of the four
let done_to_cke_all = (t_cke_fall - t_done) * 1e12
let pulse_all = (t_cke_fall - t_cke_rise) * 1e9
let done_to_cke_ps = done_to_cke_all[2]
let cke_pulse_ns = pulse_all[2]
let done_ok = 1
let index = 2
repeat 4
  if t_done[index] <= t_cke_rise[index]
    let done_ok = 0
  end
  if t_done[index] >= t_cke_fall[index]
    let done_ok = 0
  end
  if done_to_cke_all[index] > done_to_cke_ps
    let done_to_cke_ps = done_to_cke_all[index]
  end
  if pulse_all[index] > cke_pulse_ns
    let cke_pulse_ns = pulse_all[index]
  end
  let index = index + 1
end

* decision time at 5 mV, from CKE rise to the last moment LP or LN enters its
* final level, against the delay line's own pulse
let clk4 = t_clk[3]
let clk6 = t_clk[5]
let t_end4 = clk4 + 240n
let t_end6 = clk6 + 240n
let lp_fall4 = 0
let ln_rise4 = 0
let lp_rise6 = 0
let ln_fall6 = 0
meas tran lp_fall4 when v(lp)=$&low_level fall=last from=$&clk4 to=$&t_end4
meas tran ln_rise4 when v(ln)=$&high_level rise=last from=$&clk4 to=$&t_end4
meas tran lp_rise6 when v(lp)=$&high_level rise=last from=$&clk6 to=$&t_end6
meas tran ln_fall6 when v(ln)=$&low_level fall=last from=$&clk6 to=$&t_end6
let end4 = lp_fall4
if ln_rise4 > end4
  let end4 = ln_rise4
end
let end6 = lp_rise6
if ln_fall6 > end6
  let end6 = ln_fall6
end
let decision_ns = (end4 - rise4) * 1e9
if (end6 - rise6) * 1e9 > decision_ns
  let decision_ns = (end6 - rise6) * 1e9
end
let timeout_pulse = 0
meas tran timeout_pulse trig v(cke_timeout) val=$&half rise=2 targ v(cke_timeout) val=$&half fall=2
let timeout_pulse_ns = timeout_pulse * 1e9
let timeout_margin_ns = timeout_pulse_ns - decision_ns
let timeout_ratio = timeout_pulse_ns / decision_ns

* The balanced decision: whether DONE or the time-out ended it, and the
* latch at its sampling edge (CKL rise 2)
let balance_mv = $balance_value * 1e3
let balance_pulse_ns = pulse_all[1]
let balance_done_ns = 0
if t_done[1] > t_cke_rise[1]
  let balance_done_ns = (t_done[1] - t_cke_rise[1]) * 1e9
end
let balance_on_timeout = 0
if balance_pulse_ns > 0.95 * timeout_pulse_ns
  let balance_on_timeout = 1
end
let t_sample = 0
meas tran t_sample when v(ckl)=$&half rise=2
let balance_lp_v = 0
let balance_ln_v = 0
meas tran balance_lp_v find v(lp) at=$&t_sample
meas tran balance_ln_v find v(ln) at=$&t_sample
print balance_done_ns balance_pulse_ns balance_on_timeout balance_lp_v balance_ln_v

* the decided outputs at their sampling edges (CKL rises 3 to 6)
let valid = 1
let index = 3
repeat 4
  let t_one = 0
  meas tran t_one when v(ckl)=$&half rise=$&index
  let lp_now = 0
  let ln_now = 0
  meas tran lp_now find v(lp) at=$&t_one
  meas tran ln_now find v(ln) at=$&t_one
  let want_high = 0
  if index = 3
    let want_high = 1
  end
  if index = 6
    let want_high = 1
  end
  if want_high > 0
    if lp_now < high_level
      let valid = 0
    end
    if ln_now > low_level
      let valid = 0
    end
  else
    if lp_now > low_level
      let valid = 0
    end
    if ln_now < high_level
      let valid = 0
    end
  end
  let index = index + 1
end

let balance_valid = 0
if balance_lp_v > high_level
  if balance_ln_v < low_level
    let balance_valid = 1
  end
end
if balance_lp_v < low_level
  if balance_ln_v > high_level
    let balance_valid = 1
  end
end

let first_rise = t_cke_rise[0]
let first_clk = t_clk[0]
if first_rise < first_clk
  let pulses_ok = 0
end
if pulses_ok = 0
  echo "comp_pulse: CKE missed a cycle or pulsed twice in one"
end
if valid = 0
  echo "comp_pulse: a decided output was not complementary, valid and correct at its sampling edge"
end
if done_ok = 0
  echo "comp_pulse: DONE did not rise inside a decided pulse"
end
if balance_valid = 0
  echo "comp_pulse: the balanced decision left LP and LN invalid at its sampling edge"
end
let buffer_threshold_p_v = $threshold_p
let buffer_threshold_n_v = $threshold_n
if valid * done_ok * balance_valid * pulses_ok > 0
  print buffer_threshold_p_v buffer_threshold_n_v dip_margin_mv
  print done_to_cke_ps cke_pulse_ns decision_ns
  print timeout_pulse_ns timeout_margin_ns timeout_ratio
  print balance_mv balance_pulse_ns balance_on_timeout
end

* own CPU time, for the CPU table
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
