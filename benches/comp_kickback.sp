* Binmod comparator kickback into the loop filter's output node

* supply and clock
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclk clk_src clk 100
xclk clk done cke ckl vdd 0 binmod_clkbuf

* Inputs through the filter's output resistance, r2 and rz of binmod_lf with
* their far ends on ideal sources. Four decisions at +2 mV, then four at -2 mV.
.param cm=0.30
vdiff diff 0 pwl(0 0.002 2050n 0.002 2051n -0.002)
einp inp_src 0 vol='cm + v(diff)/2'
einn inn_src 0 vol='cm - v(diff)/2'
xr2p inp_src inp 0 rppd w=0.5e-6 l=58.37e-6 b=19
xrzp inp_src inp 0 rppd w=0.5e-6 l=58.80e-6 b=0
xr2n inn_src inn 0 rppd w=0.5e-6 l=58.37e-6 b=19
xrzn inn_src inn 0 rppd w=0.5e-6 l=58.80e-6 b=0

xcore inp inn cke ckl oaip oain lp ln done q qb vdd 0 binmod_core
cq q 0 25f
cqb qb 0 5f

vref_dd ref_dd 0 {vdd}

.save v(clk) v(inp) v(inn) v(diff) v(lp) v(ref_dd)

.control
tran 10p 4.2u 0 0.2n

let half = 0.5 * v(ref_dd)[0]
let vin_err = v(inp) - v(inn) - v(diff)
let vin_cm = (v(inp) + v(inn)) / 2

* Peak disturbance in the 250 ns after the fourth decision of each polarity,
* measured from the level just before the clock edge.
meas tran t_edge_plus when v(clk)=$&half rise=4
meas tran t_edge_minus when v(clk)=$&half rise=8
let t_before_plus = t_edge_plus - 2n
let t_before_minus = t_edge_minus - 2n
let t_after_plus = t_edge_plus + 250n
let t_after_minus = t_edge_minus + 250n
meas tran err0_plus find vin_err at=$&t_before_plus
meas tran err0_minus find vin_err at=$&t_before_minus
meas tran errmax_plus max vin_err from=$&t_edge_plus to=$&t_after_plus
meas tran errmin_plus min vin_err from=$&t_edge_plus to=$&t_after_plus
meas tran errmax_minus max vin_err from=$&t_edge_minus to=$&t_after_minus
meas tran errmin_minus min vin_err from=$&t_edge_minus to=$&t_after_minus
meas tran cm0_plus find vin_cm at=$&t_before_plus
meas tran cmmax_plus max vin_cm from=$&t_edge_plus to=$&t_after_plus
meas tran cmmin_plus min vin_cm from=$&t_edge_plus to=$&t_after_plus

let kick_plus = abs(errmax_plus - err0_plus)
if abs(errmin_plus - err0_plus) > kick_plus
  let kick_plus = abs(errmin_plus - err0_plus)
end
let kick_minus = abs(errmax_minus - err0_minus)
if abs(errmin_minus - err0_minus) > kick_minus
  let kick_minus = abs(errmin_minus - err0_minus)
end
let kick = kick_plus
if kick_minus > kick
  let kick = kick_minus
end
let kick_cm = abs(cmmax_plus - cm0_plus)
if abs(cmmin_plus - cm0_plus) > kick_cm
  let kick_cm = abs(cmmin_plus - cm0_plus)
end

* What the kicks leave at the next decision: the differential error just before
* the clock edge, after three decisions of the same polarity. The difference
* between the two polarities acts on the loop like hysteresis.
let residual_plus_uv = 1e6 * err0_plus
let residual_minus_uv = 1e6 * err0_minus
let residual = abs(residual_plus_uv)
if abs(residual_minus_uv) > residual
  let residual = abs(residual_minus_uv)
end
print residual_plus_uv residual_minus_uv

* figures only when the decisions followed the input
meas tran lp_plus find v(lp) at=$&t_after_plus
meas tran lp_minus find v(lp) at=$&t_after_minus
if lp_plus > half
  if lp_minus < half
    let kickback_mv = 1e3 * kick
    let kickback_cm_mv = 1e3 * kick_cm
    let kickback_residual_uv = residual
    print kickback_mv kickback_cm_mv kickback_residual_uv
  else
    echo "comp_kickback: -2 mV decided high"
  end
else
  echo "comp_kickback: +2 mV decided low"
end

* own CPU time, for the CPU table
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
