Binmod DAC on-resistance, both drivers of each output

* two DACs held static, Q high and Q low, on a stiff reference
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vref_stiff vref_static 0 {vref}
xdac1 vdd 0 dacp1 dacn1 vref_static 0 binmod_dac
xdac0 0 vdd dacp0 dacn0 vref_static 0 binmod_dac
iprobe1p 0 dacp1 dc 0 ac 1
iprobe1n 0 dacn1 dc 0 ac 1
iprobe0p 0 dacp0 dc 0 ac 1
iprobe0n 0 dacn0 dc 0 ac 1

* every DAC drives a loop filter, inputs at 0.6 V through 1 kOhm
vcm cm 0 0.6
rsrcp cm inp 1k
rsrcn cm inn 1k
xlf1 inp inn dacp1 dacn1 outp1 outn1 0 binmod_lf
xlf0 inp inn dacp0 dacn0 outp0 outn0 0 binmod_lf

.control
* on-resistance: the 600 kOhm filter load shifts these by under 0.05 %
ac lin 1 1k 1k
let ron_n_dacp = mag(v(dacp1))
let ron_p_dacn = mag(v(dacn1))
let ron_p_dacp = mag(v(dacp0))
let ron_n_dacn = mag(v(dacn0))
let ron_worst = ron_n_dacp
if ron_p_dacn > ron_worst
  let ron_worst = ron_p_dacn
end
if ron_p_dacp > ron_worst
  let ron_worst = ron_p_dacp
end
if ron_n_dacn > ron_worst
  let ron_worst = ron_n_dacn
end
let ron_mismatch = abs(ron_p_dacp - ron_n_dacp)
let ron_mismatch_n = abs(ron_p_dacn - ron_n_dacn)
if ron_mismatch_n > ron_mismatch
  let ron_mismatch = ron_mismatch_n
end
print ron_n_dacp ron_p_dacp ron_n_dacn ron_p_dacn
print ron_worst ron_mismatch

* own CPU time, for the CPU table
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
