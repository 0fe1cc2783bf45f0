* Binmod comparator core input-referred noise, a small-signal estimate

* The OAI pair is biased at its balance point with the clock held high and both
* inputs at 0.30 V. A dynamic comparator is not linear, so this is a .noise
* estimate, not a measurement.

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vref_dd ref_dd 0 {vdd}

.param cm=0.30
vdm dm 0 dc 0 ac 1
einp inp_src 0 vol='cm + v(dm)/2'
einn inn_src 0 vol='cm - v(dm)/2'

* Each input sees the loop filter's output resistance, r2 from x1 and rz from
* the c2 node, both at AC ground. Their noise sampled on the comparator's input
* capacitance is part of the estimate.
xr2p inp_src inp 0 rppd w=0.5e-6 l=58.37e-6 b=19
xrzp inp_src inp 0 rppd w=0.5e-6 l=58.80e-6 b=0
xr2n inn_src inn 0 rppd w=0.5e-6 l=58.37e-6 b=19
xrzn inn_src inn 0 rppd w=0.5e-6 l=58.80e-6 b=0

* clock: held high for .noise, stepped for the transient
vcke cke 0 dc {vdd} pulse(0 {vdd} 10n 100p 100p 40n 100n)
vckl ckl 0 dc 0
xcore inp inn cke ckl oaip oain lp ln done q qb vdd 0 binmod_core
cq q 0 25f
cqb qb 0 5f

.control
* balance point and the low-frequency gain to the OAI outputs
op
let oaip_op = v(oaip)
let oain_op = v(oain)
print oaip_op oain_op
ac lin 1 1k 1k
let gain_lf = mag(v(oaip) - v(oain))
print gain_lf
set gain_value = $&gain_lf

* integration time: clock edge to the OAI outputs parting by VDD/2 at 5 mV
alter vdm dc = 5m
tran 5p 30n 0 20p
let half = 0.5 * v(ref_dd)[0]
let vdiff_out = v(oain) - v(oaip)
meas tran t_clk when v(cke)=$&half rise=1
meas tran t_part when vdiff_out=$&half rise=1
let t_int = t_part - t_clk
let f_enbw = 1 / (2 * t_int)
let t_int_ns = t_int * 1e9
print t_int_ns
set f_limit = $&f_enbw

* Output noise integrated up to 1/(2 t_int), referred to the input with the
* low-frequency gain. Referring it frequency by frequency would count the
* resistors' noise above the input pole in full, which the comparator never sees.
alter vdm dc = 0
noise v(oaip, oain) vdm dec 20 1k $f_limit
let noise_uv = 1e6 * onoise_total / $gain_value
echo "noise_uv = $&noise_uv (uV rms a decision, a .noise estimate with the source resistance)"

* own CPU time, for the CPU table
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
