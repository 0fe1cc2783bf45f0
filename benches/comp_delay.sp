* Binmod comparator core delay at 5 mV overdrive after a 50 mV opposite decision

* supply and clock
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclk clk_src clk 100
xclk clk done cke ckl vdd 0 binmod_clkbuf

* Inputs at the loop filter's output common mode, through rz. The modulator sets
* 0.30 V with rsh, and the comparator only works with its input PMOS well on.
* Decisions: +50, -5, -50 and +5 mV at the clock rises at 100, 600, 1100 and 1600 ns.
* Each step comes 50 ns after the previous rise, once the evaluate pulse is
* over, because 30 kOhm on the core's input capacitance settles in 40 to 60 ns
* a time constant.
.param cm=0.30
vdiff diff 0 pwl(0 0.05 150n 0.05 151n -0.005 650n -0.005 651n -0.05 1150n -0.05 1151n 0.005)
einp inp_src 0 vol='cm + v(diff)/2'
einn inn_src 0 vol='cm - v(diff)/2'
rinp inp_src inp 30k
rinn inn_src inn 30k
cinp inp 0 10f
cinn inn 0 10f

xcore inp inn cke ckl oaip oain lp ln done q qb vdd 0 binmod_core

* DAC pre-driver and BS pin on Q, pre-driver on QB
cq q 0 25f
cqb qb 0 5f

* the control block cannot read parameters
vref_dd ref_dd 0 {vdd}

.save v(clk) v(cke) v(ckl) v(lp) v(ln) v(q) v(ref_dd) v(diff) v(inp) v(inn)

.control
tran 10p 2.2u 0 0.1n

let vdd_now = v(ref_dd)[0]
let half = 0.5 * vdd_now
let low = 0.1 * vdd_now
let high = 0.9 * vdd_now

* clock rises (50 %) and the flip-flop's sampling edges (CKL rising)
meas tran t_rise2 when v(clk)=$&half rise=2
meas tran t_rise4 when v(clk)=$&half rise=4
meas tran t_samp1 when v(ckl)=$&half rise=1
meas tran t_samp2 when v(ckl)=$&half rise=2
meas tran t_samp3 when v(ckl)=$&half rise=3
meas tran t_samp4 when v(ckl)=$&half rise=4

* decided levels at each sampling edge
meas tran lp1 find v(lp) at=t_samp1
meas tran ln1 find v(ln) at=t_samp1
meas tran lp2 find v(lp) at=t_samp2
meas tran ln2 find v(ln) at=t_samp2
meas tran lp3 find v(lp) at=t_samp3
meas tran ln3 find v(ln) at=t_samp3
meas tran lp4 find v(lp) at=t_samp4
meas tran ln4 find v(ln) at=t_samp4
let lp_minus5_v = lp2
let ln_minus5_v = ln2
let lp_plus5_v = lp4
let ln_plus5_v = ln4
print lp_minus5_v ln_minus5_v lp_plus5_v ln_plus5_v

* differential input that the comparator sees just before each 5 mV decision
let t_in2 = t_rise2 - 1n
let t_in4 = t_rise4 - 1n
let vin_diff = v(inp) - v(inn)
meas tran vin2 find vin_diff at=$&t_in2
meas tran vin4 find vin_diff at=$&t_in4
let vin_minus5_mv = vin2 * 1e3
let vin_plus5_mv = vin4 * 1e3
print vin_minus5_mv vin_plus5_mv

* every decision must leave one output below 10 % and the other above 90 %,
* with LP high exactly when the input was positive
let valid = 1
if lp1 < high
  let valid = 0
end
if ln1 > low
  let valid = 0
end
if lp2 > low
  let valid = 0
end
if ln2 < high
  let valid = 0
end
if lp3 > low
  let valid = 0
end
if ln3 < high
  let valid = 0
end
if lp4 < high
  let valid = 0
end
if ln4 > low
  let valid = 0
end

* Q must follow LP after each sampling edge
meas tran q2 find v(q) at=1090n
meas tran q4 find v(q) at=2090n
if q2 > low
  let valid = 0
end
if q4 < high
  let valid = 0
end

* Delay is timed to the last moment either latch output enters its final level.
* On the clock edge both OAI outputs fall and the output that must rise can go
* up within a few hundred ps, while the other falls only after regeneration.
let t_end2 = t_rise2 + 240n
let t_end4 = t_rise4 + 240n
meas tran lp_fall2 when v(lp)=$&low fall=last from=$&t_rise2 to=$&t_end2
meas tran ln_rise2 when v(ln)=$&high rise=last from=$&t_rise2 to=$&t_end2
meas tran lp_rise4 when v(lp)=$&high rise=last from=$&t_rise4 to=$&t_end4
meas tran ln_fall4 when v(ln)=$&low fall=last from=$&t_rise4 to=$&t_end4
let delay_minus5 = lp_fall2
if ln_rise2 > delay_minus5
  let delay_minus5 = ln_rise2
end
let delay_plus5 = lp_rise4
if ln_fall4 > delay_plus5
  let delay_plus5 = ln_fall4
end
let delay_minus5_ns = (delay_minus5 - t_rise2) * 1e9
let delay_plus5_ns = (delay_plus5 - t_rise4) * 1e9
print delay_minus5_ns delay_plus5_ns

* The evaluate pulse must outlast the decision, or the latch could be left
* half set when the OAI pair precharges. A missed measure keeps the preset 0.
let cke_fall2 = 0
let cke_fall4 = 0
meas tran cke_fall2 when v(cke)=$&half fall=1 from=$&t_rise2 to=$&t_end2
meas tran cke_fall4 when v(cke)=$&half fall=1 from=$&t_rise4 to=$&t_end4
let cke_after_minus5_ns = (cke_fall2 - delay_minus5) * 1e9
let cke_after_plus5_ns = (cke_fall4 - delay_plus5) * 1e9
print cke_after_minus5_ns cke_after_plus5_ns
if cke_fall2 < delay_minus5
  let valid = 0
  echo "comp_delay: CKE fell before LP and LN reached their final levels at -5 mV"
end
if cke_fall4 < delay_plus5
  let valid = 0
  echo "comp_delay: CKE fell before LP and LN reached their final levels at +5 mV"
end

if valid > 0
  let delay_ns = delay_minus5_ns
  if delay_plus5_ns > delay_ns
    let delay_ns = delay_plus5_ns
  end
  print delay_ns
else
  echo "comp_delay: a decision was not complementary, valid and correct at its sampling edge"
end

* own CPU time, for the CPU table
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
