* Binmod comparator core input offset, by successive approximation

* supply and clock
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclk clk_src clk 100
xclk clk done cke ckl vdd 0 binmod_clkbuf

* Inputs at the loop filter's output common mode through rz. A fine trial is
* a short transient of two decisions: a start decision at 100 ns that is
* known to go the other way, then the trial decision at 600 ns. The input
* steps from the start level to the trial level at 120 ns and settles through
* 30 kOhm for about ten time constants. A coarse trial takes the first
* decision alone, with the input at the trial level from the start.
.param cm=0.30
.param start=-0.33 trial=0
vdiff diff 0 pwl(0 {start} 120n {start} 130n {trial})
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

* Search range and resolution. 14 bits over +-300 mV leave a bracket of
* 37 uV. The coarse trials, a decision each, narrow it to 0.29 mV, and the
* fine searches, two decisions a trial, start from that bracket widened by
* the guard on each side, 30 codes in all.
.param search_range=0.3 search_bits=14 coarse_bits=11 guard=0.4m
.csparam range={search_range}
.csparam bits={search_bits}
.csparam coarse_bits={coarse_bits}
.csparam guard={guard}

.save v(lp) v(ref_dd)

.control
* The bracket is kept as whole codes of the last bracket's width, because
* shell variables carry only six digits.
let margin = 0.03
let codes = 2^bits
let code_width = 2 * range / codes
let guard_codes = ceil(guard / code_width)
set top_code = $&codes
set full_count = $&bits
set coarse_count = $&coarse_bits
set start_misses = 0

* coarse, both thresholds at once
* The latch's state before the first decision is not known, so a coarse
* trial can err by half the hysteresis, which is under 40 uV on the drawn
* core. A core with more hysteresis than twice the guard (6 to 9 mV with a
* minimum input NMOS) misses the window and pays for the second pass below.
set low_code = 0
set high_code = $top_code
repeat $coarse_count
  let middle = floor(($low_code + $high_code) / 2)
  let trial_level = -range + middle * code_width
  set middle_code = $&middle
  set trial_value = $&trial_level
  alterparam start = $trial_value
  alterparam trial = $trial_value
  reset
  * A measure at the stop time can fall just outside the run (ff_1v32_m40),
  * so each decision is read 1 ns before it.
  tran 1n 125n 0 2n
  let half = 0.5 * v(ref_dd)[0]
  meas tran lp_first find v(lp) at=124n
  if lp_first > half
    set high_code = $middle_code
  else
    set low_code = $middle_code
  end
  destroy all
end
let window_low = $low_code - guard_codes
let window_high = $high_code + guard_codes
if window_low < 0
  let window_low = 0
end
if window_high > $top_code
  let window_high = $top_code
end
set window_low_code = $&window_low
set window_high_code = $&window_high

* fine, after a known opposite decision
* The latch keeps part of its last decision, so each threshold is searched
* twice: once with every trial after a low decision (the rising threshold)
* and once after a high one (the falling threshold). Their mean is the offset
* and their difference the hysteresis. The start level lies 30 mV beyond the
* bracket, more than any hysteresis seen, so the start decision is known.
* A search that never changes its decision has found its threshold outside
* the window, and it is run again from the window's edge to the range's end.
foreach side 1 -1
  set low_code = $window_low_code
  set high_code = $window_high_code
  set rose = 0
  set fell = 0
  foreach pass 1 2
    * ngspice fixes a repeat count when it reads the enclosing loop, so
    * each pass allows the full count and skips trials once the bracket is
    * down to one code.
    repeat $full_count
      let remaining = $high_code - $low_code
      if remaining > 1
        let low = $low_code
        let high = $high_code
        let middle = floor((low + high) / 2)
        let start_level = (-range + low * code_width - margin) * ($side gt 0) + (-range + high * code_width + margin) * ($side lt 0)
        let trial_level = -range + middle * code_width
        set middle_code = $&middle
        set start_value = $&start_level
        set trial_value = $&trial_level
        alterparam start = $start_value
        alterparam trial = $trial_value
        reset

        * 2 ns step limit, as the ramps had (comparator notes)
        tran 1n 625n 0 2n
        let half = 0.5 * v(ref_dd)[0]
        meas tran lp_start find v(lp) at=595n
        meas tran lp_trial find v(lp) at=624n

        let wrong_start = (lp_start gt half) * ($side gt 0) + (lp_start lt half) * ($side lt 0)
        if wrong_start > 0
          let misses = $start_misses + 1
          set start_misses = $&misses
        end
        if lp_trial > half
          set high_code = $middle_code
          set rose = 1
        else
          set low_code = $middle_code
          set fell = 1
        end
        destroy all
      end
    end

    if $rose = 0
      if $window_high_code < $top_code
        echo "comp_offset: the threshold lies above the search window, searched again up to the range's end"
        set low_code = $window_high_code
        set high_code = $top_code
        set window_high_code = $top_code
      end
    end
    if $fell = 0
      if $window_low_code > 0
        echo "comp_offset: the threshold lies below the search window, searched again down to the range's end"
        set low_code = 0
        set high_code = $window_low_code
        set window_low_code = 0
      end
    end
  end

  let threshold_mv = 1e3 * (-range + ($low_code + $high_code) / 2 * code_width)
  if $side > 0
    set rising_mv = $&threshold_mv
    set rising_rose = $rose
    set rising_fell = $fell
  else
    set falling_mv = $&threshold_mv
    set falling_rose = $rose
    set falling_fell = $fell
  end
end

* A threshold beyond the range never changes its decision. The bench then
* prints the range's end as its offset, a bound.
let range_mv = 1e3 * range
if $rising_rose = 0
  if $falling_rose = 0
    let offset_mv = range_mv
    echo "comp_offset: LP never rose in the search, the offset is above +$&range_mv mV and offset_mv is that bound"
    print offset_mv
    shell python3 $ROOT/scripts/ngspice_cpu.py
    quit 0
  end
end
if $rising_fell = 0
  if $falling_fell = 0
    let offset_mv = -range_mv
    echo "comp_offset: LP never fell in the search, the offset is below -$&range_mv mV and offset_mv is that bound"
    print offset_mv
    shell python3 $ROOT/scripts/ngspice_cpu.py
    quit 0
  end
end

if $start_misses > 0
  echo "comp_offset: $start_misses start decisions went the wrong way"
end
let offset_mv = ($rising_mv + $falling_mv) / 2
let hysteresis_mv = $rising_mv - $falling_mv
print offset_mv hysteresis_mv
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
