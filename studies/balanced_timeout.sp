* Binmod balanced decision: both comparator inputs on one node, no mismatch

* supply and clock
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclk clk_src clk 100
xclk clk done cke ckl vdd 0 binmod_clkbuf

* The comparator without the flip-flop, which would load LP alone. Both latch
* outputs get the flip-flop's input load, and both inputs hang on one node at
* 0.30 V through 30 kOhm.
vcm cm 0 0.30
rin cm in 30k
cin in 0 20f
xcomp in in cke oaip oain lp ln done vdd 0 binmod_comp
clp lp 0 5f
cln ln 0 5f
cckl ckl 0 10f

* the delay line's own pulse: a second buffer with DONE low and the same load
xclk_timeout clk 0 cke_timeout ckl_timeout vdd 0 binmod_clkbuf
xcomp_timeout in in cke_timeout oaip_t oain_t lp_t ln_t done_t vdd 0 binmod_comp
clp_t lp_t 0 5f
cln_t ln_t 0 5f
cckl_t ckl_timeout 0 10f

* the control block cannot read parameters
vref_dd ref_dd 0 {vdd}

.save v(clk) v(cke) v(ckl) v(done) v(lp) v(ln) v(oaip) v(oain) v(cke_timeout) v(ref_dd)

.control
tran 10p 1.6u 0 0.1n

let vdd_now = v(ref_dd)[0]
let half = 0.5 * vdd_now

* For each of three cycles: the pulse, DONE if it rose, the delay line's own
* pulse, and the latch at the sampling edge (CKL rise). -1 marks a measure
* that found nothing.
let cycle = 1
repeat 3
  let t_from = 100n + (cycle - 1) * 500n
  let t_to = t_from + 240n
  let t_rise = -1
  let t_fall = -1
  let t_done = -1
  let t_timeout_rise = -1
  let t_timeout_fall = -1
  let t_sample = -1
  meas tran t_rise when v(cke)=$&half rise=$&cycle
  meas tran t_fall when v(cke)=$&half fall=$&cycle
  let done_peak = 0
  meas tran done_peak max v(done) from=$&t_from to=$&t_to
  if done_peak > half
    meas tran t_done when v(done)=$&half rise=1 from=$&t_from to=$&t_to
  end
  meas tran t_timeout_rise when v(cke_timeout)=$&half rise=$&cycle
  meas tran t_timeout_fall when v(cke_timeout)=$&half fall=$&cycle
  meas tran t_sample when v(ckl)=$&half rise=$&cycle
  let lp_sample = -1
  let ln_sample = -1
  let split_end = -1
  meas tran lp_sample find v(lp) at=$&t_sample
  meas tran ln_sample find v(ln) at=$&t_sample
  meas tran split_end find v(oaip) at=$&t_fall
  let split_end_n = -1
  meas tran split_end_n find v(oain) at=$&t_fall
  let pulse_ns = (t_fall - t_rise) * 1e9
  let timeout_ns = (t_timeout_fall - t_timeout_rise) * 1e9
  let done_ns = -1
  if t_done > 0
    let done_ns = (t_done - t_rise) * 1e9
  end
  let oai_split_mv = (split_end - split_end_n) * 1e3
  echo "cycle $&cycle"
  print pulse_ns timeout_ns done_ns oai_split_mv lp_sample ln_sample
  let cycle = cycle + 1
end
.endc

.end
