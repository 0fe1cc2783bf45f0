* Binmod clock buffer: evaluate pulse on DONE and on the time-out, one pulse a cycle

* supply and clock
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclk clk_src clk 100

* DONE rises 2 ns after each CLK rise and falls 1.5 ns later, once the
* precharge that CKE's fall starts has reached the core's DONE gate. Its
* 0.3 ns edges stand in for the core's weak OAI333 output.
vdone done 0 pulse(0 {vdd} 102n 0.3n 0.3n 1.5n 500n)

xdone clk done cke ckl vdd 0 binmod_clkbuf
xtimeout clk 0 cke_timeout ckl_timeout vdd 0 binmod_clkbuf

* Core loads on each buffer. CKE drives the precharge PMOS (M3, M9) and the
* evaluate NMOS (M6, M12) of binmod_comp, CKL the first clock inverter of
* binmod_dff. The wire capacitances are the totals on CKE (46.7 fF) and CKL
* (7.2 fF) in the core's extraction, build/binmod_core.pex.spice, at commit
* 0413e46.
.subckt core_load cke ckl vdd vss
xprecharge_p oaip cke vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 m=1
xprecharge_n oain cke vdd vdd sg13_lv_pmos w=18u l=0.13u ng=4 m=1
xevaluate_p oaip cke vss vss sg13_lv_nmos w=36u l=0.13u ng=8 m=1
xevaluate_n oain cke vss vss sg13_lv_nmos w=36u l=0.13u ng=8 m=1
xclock_p ckn ckl vdd vdd sg13_lv_pmos w=2.4u l=0.13u ng=1 m=1
xclock_n ckn ckl vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 m=1
ccke_wire cke vss 46.7f
cckl_wire ckl vss 7.2f
.ends
xload_done cke ckl vdd 0 core_load
xload_timeout cke_timeout ckl_timeout vdd 0 core_load

* the control block cannot read parameters
vref_dd ref_dd 0 {vdd}

.save v(clk) v(done) v(cke) v(cke_timeout) v(ref_dd)

.control
tran 10p 2.1u 0 0.1n

let vdd_now = v(ref_dd)[0]
let half = 0.5 * vdd_now

* Edges of four cycles on each buffer. Every measure starts at -1, because a
* failed one keeps its old value.
let ok = 1
let done_to_cke_ns = 0
let timeout_ns = 1e3
let cycle = 1
repeat 4
  let t_from = 100n + (cycle - 1) * 500n
  let t_to = t_from + 495n
  let t_clk = -1
  meas tran t_clk when v(clk)=$&half rise=$&cycle
  let t_done = -1
  meas tran t_done when v(done)=$&half rise=$&cycle

  * DONE ends the pulse
  let t_rise = -1
  let t_fall = -1
  let t_last = -1
  meas tran t_rise when v(cke)=$&half rise=$&cycle
  meas tran t_fall when v(cke)=$&half fall=$&cycle
  meas tran t_last when v(cke)=$&half rise=last from=$&t_from to=$&t_to
  if t_clk < 0 | t_done < 0 | t_rise < 0 | t_fall < 0 | t_last < 0
    echo "clkbuf_pulse: a measure of the DONE buffer did not run in cycle $&cycle"
    let ok = 0
  else
    if t_rise < t_clk | t_rise > t_clk + 5n | t_last > t_rise
      echo "clkbuf_pulse: CKE missed cycle $&cycle or pulsed twice in it"
      let ok = 0
    end
    if t_done < t_rise | t_fall < t_done | t_fall > t_to
      echo "clkbuf_pulse: CKE did not end on DONE in cycle $&cycle"
      let ok = 0
    end
    if (t_fall - t_done) * 1e9 > done_to_cke_ns
      let done_to_cke_ns = (t_fall - t_done) * 1e9
    end
  end

  * the delay line ends the pulse
  let t_rise = -1
  let t_fall = -1
  let t_last = -1
  meas tran t_rise when v(cke_timeout)=$&half rise=$&cycle
  meas tran t_fall when v(cke_timeout)=$&half fall=$&cycle
  meas tran t_last when v(cke_timeout)=$&half rise=last from=$&t_from to=$&t_to
  if t_clk < 0 | t_rise < 0 | t_fall < 0 | t_last < 0
    echo "clkbuf_pulse: a measure of the time-out buffer did not run in cycle $&cycle"
    let ok = 0
  else
    if t_rise < t_clk | t_rise > t_clk + 5n | t_last > t_rise | t_fall < t_rise | t_fall > t_to
      echo "clkbuf_pulse: the time-out buffer missed cycle $&cycle or pulsed twice in it"
      let ok = 0
    end
    if (t_fall - t_rise) * 1e9 < timeout_ns
      let timeout_ns = (t_fall - t_rise) * 1e9
    end
  end
  let cycle = cycle + 1
end

if ok > 0
  print timeout_ns done_to_cke_ns
end

* own CPU time, for the CPU table
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
