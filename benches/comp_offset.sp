* Binmod comparator core input offset, by a slow differential ramp

* supply and clock
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclk clk_src clk 100
xclk clk done cke ckl vdd 0 binmod_clkbuf

* Inputs at the loop filter's output common mode through rz. The coarse ramp
* crosses +-300 mV in 12 mV steps, so a core far off still finds its threshold.
* The fine ramp goes up and back down across 18 mV near the coarse threshold
* in 0.5 mV steps, and the mean of the two crossings cancels the hysteresis.
.param cm=0.30
.param center=0 span=0.3 tramp=25u
vdiff diff 0 pwl(0 '{center - span}' {tramp} '{center + span}' '{2*tramp}' '{center - span}')
einp inp_src 0 vol='cm + v(diff)/2'
einn inn_src 0 vol='cm - v(diff)/2'
rinp inp_src inp 30k
rinn inn_src inn 30k
cinp inp 0 10f
cinn inn 0 10f

xcore inp inn cke ckl oaip oain lp ln done q qb vdd 0 binmod_core
cq q 0 25f
cqb qb 0 5f

vref_dd ref_dd 0 {vdd}

.save v(lp) v(diff) v(ref_dd)

.control
* The operating point leaves the NAND latch balanced, and it falls either way
* in the first clock low phase, so crossings are looked for after 1 us.

* A 2 ns step limit: with 4 ns one mismatch sample (tt_1v20_27, seed 15)
* stopped on a clock edge with 'timestep too small'.

* coarse, upward only
tran 2n 26.1u 0 2n
let half = 0.5 * v(ref_dd)[0]

* A core whose threshold lies off the ramp never crosses in it. It then
* prints the ramp's end as its offset, a bound, and stops.
meas tran lp_low min v(lp) from=1u to=26u
meas tran lp_high max v(lp) from=1u to=26u
if lp_high < half
  let offset_mv = 300
  echo "comp_offset: LP never rose on the ramp, the offset is above +300 mV and offset_mv is that bound"
  print offset_mv
  quit 0
end
if lp_low > half
  let offset_mv = -300
  echo "comp_offset: LP never fell on the ramp, the offset is below -300 mV and offset_mv is that bound"
  print offset_mv
  quit 0
end

* Steps of 12 mV a decision, and the inputs lag the ramp by about 2 mV
* through 30 kOhm. The threshold lies within 14 mV below the coarse crossing,
* and the fine ramp spans 16 mV below it and 2 mV above.
meas tran t_coarse when v(lp)=$&half rise=1 from=1u
meas tran v_coarse find v(diff) at=t_coarse
let center_new = v_coarse - 7m
print center_new
set center_value = $&center_new
destroy all

* fine, up and down
alterparam center = $center_value
alterparam span = 9m
alterparam tramp = 18u
reset
tran 2n 36.1u 0 2n
let half = 0.5 * v(ref_dd)[0]
meas tran t_up when v(lp)=$&half rise=1 from=1u
meas tran v_up find v(diff) at=t_up
meas tran t_down when v(lp)=$&half fall=1 from=18u
meas tran v_down find v(diff) at=t_down
let offset_mv = 1e3 * (v_up + v_down) / 2
let hysteresis_mv = 1e3 * (v_up - v_down)
print offset_mv hysteresis_mv
.endc

.end
