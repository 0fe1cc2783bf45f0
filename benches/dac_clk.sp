Binmod DAC edge skew and clock buffer edges

* supplies: VREF through 10 Ohm, VDD through 1 Ohm
vref vref_src 0 {vref}
rref vref_src vref 10
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1

* clock: 2 MHz, 1 ns edges from 100 Ohm
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclk clk_src clk 100
* DONE held low, so CKE ends on the delay line's time-out
xclk clk 0 cke ckl vdd 0 binmod_clkbuf

* the comparator core loads CKE and CKL, inputs at the loop filter's 0.30 V
vcore_in core_in 0 0.30
xload core_in core_in cke ckl oaip oain lp ln done_core q_core qb_core vdd 0 binmod_core
cq_core q_core 0 25f
cqb_core qb_core 0 5f

* flip-flop outputs: Q toggles 2 ns after the CKL rises, 100 ps edges, 200 Ohm
vq q_src 0 pwl(0 0 352n 0 352.1n {vdd} 852n {vdd} 852.1n 0)
rq q_src q 200
vqb qb_src 0 pwl(0 {vdd} 352n {vdd} 352.1n 0 852n 0 852.1n {vdd})
rqb qb_src qb 200
xdac q qb dacp dacn vref 0 binmod_dac

* the DAC drives a loop filter, inputs at 0.6 V through 1 kOhm
vcm cm 0 0.6
rsrcp cm inp 1k
rsrcn cm inn 1k
xlf inp inn dacp dacn outp outn 0 binmod_lf
cloadp outp 0 5f
cloadn outn 0 5f

* the control block cannot read parameters
vhalfdd half_vdd 0 {vdd/2}
vhalfref half_ref 0 {vref/2}

.ic v(xlf.x1p)=0.3 v(xlf.x1n)=0.3 v(xlf.zp)=0.3 v(xlf.zn)=0.3

.control
tran 20p 1.2u 300n
let hdd = v(half_vdd)[0]
let href = v(half_ref)[0]
let lo_dd = 0.2 * hdd
let hi_dd = 1.8 * hdd

* DAC delays from Q at VDD/2 to the output at VREF/2
meas tran tq_rise when v(q)=$&hdd rise=1
meas tran tq_fall when v(q)=$&hdd fall=1
meas tran tdacp_fall when v(dacp)=$&href fall=1
meas tran tdacp_rise when v(dacp)=$&href rise=1
meas tran tdacn_rise when v(dacn)=$&href rise=1
meas tran tdacn_fall when v(dacn)=$&href fall=1
let dacp_skew_ns = ((tdacp_rise - tq_fall) - (tdacp_fall - tq_rise)) * 1e9
let dacn_skew_ns = ((tdacn_rise - tq_rise) - (tdacn_fall - tq_fall)) * 1e9
let dac_delay_ns = (tdacp_fall - tq_rise) * 1e9
print dac_delay_ns dacp_skew_ns dacn_skew_ns

* clock buffer: delays at VDD/2, edges from 10 to 90 %
meas tran tclk_rise when v(clk)=$&hdd rise=2
meas tran tclk_fall when v(clk)=$&hdd fall=2
meas tran tcke_rise when v(cke)=$&hdd rise=2
meas tran tckl_rise when v(ckl)=$&hdd rise=2
meas tran tckl_fall when v(ckl)=$&hdd fall=2
meas tran cke_rise_edge trig v(cke) val=$&lo_dd rise=2 targ v(cke) val=$&hi_dd rise=2
meas tran cke_fall_edge trig v(cke) val=$&hi_dd fall=2 targ v(cke) val=$&lo_dd fall=2
meas tran ckl_rise_edge trig v(ckl) val=$&lo_dd rise=2 targ v(ckl) val=$&hi_dd rise=2
meas tran ckl_fall_edge trig v(ckl) val=$&hi_dd fall=2 targ v(ckl) val=$&lo_dd fall=2
let cke_delay_ps = (tcke_rise - tclk_rise) * 1e12
let ckl_delay_ps = (tckl_rise - tclk_fall) * 1e12
let cke_rise_ps = cke_rise_edge * 1e12
let cke_fall_ps = cke_fall_edge * 1e12
let ckl_rise_ps = ckl_rise_edge * 1e12
let ckl_fall_ps = ckl_fall_edge * 1e12
print cke_delay_ps ckl_delay_ps
print cke_rise_ps cke_fall_ps ckl_rise_ps ckl_fall_ps

* evaluate pulse width at VDD/2
meas tran cke_pulse trig v(cke) val=$&hdd rise=2 targ v(cke) val=$&hdd fall=2
let cke_pulse_ns = cke_pulse * 1e9
print cke_pulse_ns

* own CPU time, for the CPU table
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
