* Binmod comparator core input-referred noise, a small-signal estimate

* The OAI pair is biased at its balance point with the clock held high and both
* inputs at 0.30 V. .noise gives the input-referred density there, and the
* estimate integrates it over 1/(2 t_int), where t_int is the time from the
* clock edge to the OAI outputs parting by VDD/2 at 5 mV, taken from a transient.
* A dynamic comparator is not linear, so this is an estimate, not a measurement.

vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vref_dd ref_dd 0 {vdd}

.param cm=0.30
vdm dm 0 dc 0 ac 1
einp inp 0 vol='cm + v(dm)/2'
einn inn 0 vol='cm - v(dm)/2'

* clock: held high for .noise, stepped for the transient
vcke cke 0 dc {vdd} pulse(0 {vdd} 10n 100p 100p 40n 100n)
vckl ckl 0 dc 0
xcore inp inn cke ckl lp ln q qb vdd 0 binmod_core
cq q 0 25f
cqb qb 0 5f

.control
* balance point, then the input-referred density from 1 kHz to 100 GHz
op
let outp_op = v(xcore.x1.outp)
let outn_op = v(xcore.x1.outn)
print outp_op outn_op
noise v(xcore.x1.outp, xcore.x1.outn) vdm dec 20 1k 100g
setplot noise1
let in_density_nv = 1e9 * inoise_spectrum
* point 80 of 20 a decade from 1 kHz is 10 MHz
let in_density_10meg_nv = in_density_nv[80]
print in_density_10meg_nv

* integration time at 5 mV
alter vdm dc = 5m
tran 5p 30n 0 20p
let half = 0.5 * v(ref_dd)[0]
let vdiff_out = v(xcore.x1.outn) - v(xcore.x1.outp)
meas tran t_clk when v(cke)=$&half rise=1
meas tran t_part when vdiff_out=$&half rise=1
let t_int = t_part - t_clk
let f_enbw = 1 / (2 * t_int)
let t_int_ns = t_int * 1e9
print t_int_ns
set f_limit = $&f_enbw

alter vdm dc = 0
noise v(xcore.x1.outp, xcore.x1.outn) vdm dec 20 1k $f_limit
let noise_uv = 1e6 * inoise_total
echo "noise_uv is a .noise estimate over 1/(2 t_int), not a transient measurement"
print noise_uv
.endc

.end
