* Binmod ones-density, power and start charge at one DC input

.include spice/binmod.spice

* The density bench sets vin and power_on for each of its three runs.
.param vin=0
.param power_on=1
.param vcm=0.6
.param lf_cm=0.30

* At 0 V the run starts at power-on, with both supplies ramped from 0 V and
* no .ic, and is the start-up case. At +-400 mV a power-on start would leave
* 109 to 150 mV across c1 and c2 that the loop works off only after the
* first 64 cycles, so those runs start balanced at the filter's common mode.
.if (power_on)
vsup vdd_src 0 pwl(0 0 5u {vdd})
vref_src vref_in 0 pwl(0 0 5u {vref})
.else
vsup vdd_src 0 {vdd}
vref_src vref_in 0 {vref}
.ic v(xmod.xlf.x1p)={lf_cm} v(xmod.xlf.x1n)={lf_cm}
.ic v(xmod.outp)={lf_cm} v(xmod.outn)={lf_cm}
.ic v(xmod.xlf.zp)={lf_cm} v(xmod.xlf.zn)={lf_cm}
.endif
rsup vdd_src vdd 1
rref vref_in vref 10

* differential input, 1 kohm per side
vsigp inp_src 0 {vcm + vin/2}
rip inp_src vinp 1k
vsign inn_src 0 {vcm - vin/2}
rin inn_src vinn 1k

* 2 MHz clock, 1 ns edges, 100 ohm
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclk clk_src clk 100

xmod vinp vinn clk bs vdd vref 0 binmod
cbs bs 0 20f

.save v(clk) v(bs) v(vdd) v(vdd_src) v(vref_in) i(vsup) i(vref_src)
.save v(xmod.xlf.x1p) v(xmod.xlf.x1n) v(xmod.xlf.zp) v(xmod.xlf.zn)

.control
* A 5 ns step limit: with 20 ns steps the step after a clock-edge breakpoint
* collapsed now and then (timestep too small) at a corner of the clock pulse.
tran 20n 160.5u 0 5n

* a run that stops early still leaves vectors for meas
let tend = time[length(time) - 1]
if tend < 160.4e-6
  echo "density: transient ended early"
  quit 1
end
write density.raw v(clk) v(bs) v(vdd)

* charge on c1 and c2 at the start
let c1_start_mv = 1e3 * (v(xmod.xlf.x1p)[0] - v(xmod.xlf.x1n)[0])
let c2_start_mv = 1e3 * (v(xmod.xlf.zp)[0] - v(xmod.xlf.zn)[0])
echo "c1_start_mv = $&c1_start_mv"
echo "c2_start_mv = $&c2_start_mv"

* Supply power over the density window, the 256 cycles after the first 64.
* It includes the 1 ohm and 10 ohm source resistors, well under a nanowatt.
let power_vdd = -v(vdd_src)*i(vsup)
let power_vref = -v(vref_in)*i(vref_src)
meas tran power_vdd_avg avg power_vdd from=32.1u to=160.1u
meas tran power_vref_avg avg power_vref from=32.1u to=160.1u
let power_vdd_uw = power_vdd_avg*1e6
let power_vref_uw = power_vref_avg*1e6
let power_uw = power_vdd_uw + power_vref_uw
echo "power_vdd_uw = $&power_vdd_uw"
echo "power_vref_uw = $&power_vref_uw"
echo "power_uw = $&power_uw"

* own CPU time, for the CPU table
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
