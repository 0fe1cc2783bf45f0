* Binmod macro power from VDD and VREF, and its ones-density, at 0 V input

.include spice/binmod.spice

.param vcm=0.6
.param lf_cm=0.30

* supplies
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vref_src vref_in 0 {vref}
rref vref_in vref 10

* 0 V differential input, 1 kohm per side
vsigp inp_src 0 {vcm}
rip inp_src vinp 1k
vsign inn_src 0 {vcm}
rin inn_src vinn 1k

* 2 MHz clock, 1 ns edges, 100 ohm
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclk clk_src clk 100

xmod vinp vinn clk bs vdd vref 0 binmod
cbs bs 0 20f

.ic v(xmod.xlf.x1p)={lf_cm} v(xmod.xlf.x1n)={lf_cm}
.ic v(xmod.outp)={lf_cm} v(xmod.outn)={lf_cm}
.ic v(xmod.xlf.zp)={lf_cm} v(xmod.xlf.zn)={lf_cm}

.save v(clk) v(bs) v(vdd) v(vdd_src) v(vref_in) i(vsup) i(vref_src)

.control
tran 20n 160.5u 0 5n

* a run that stops early still leaves vectors for meas
let tend = time[length(time) - 1]
if tend < 160.4e-6
  echo "power: transient ended early"
  quit 1
end

* BS for its own density error at 0 V, which shows a clock or Q edge
* coupled onto x2
write density_0.raw v(clk) v(bs) v(vdd)

* Supply power includes the 1 ohm and 10 ohm source resistors, which take
* well under a nanowatt at these currents.
let power = -(v(vdd_src)*i(vsup) + v(vref_in)*i(vref_src))

* window of the 256 cycles after the first 64
meas tran power_avg avg power from=32.1u to=160.1u
let power_uw = power_avg*1e6
echo "power_uw = $&power_uw"

* the same window split by supply, for the datasheet
let power_vdd = -v(vdd_src)*i(vsup)
let power_vref = -v(vref_in)*i(vref_src)
meas tran power_vdd_avg avg power_vdd from=32.1u to=160.1u
meas tran power_vref_avg avg power_vref from=32.1u to=160.1u
let power_vdd_uw = power_vdd_avg*1e6
let power_vref_uw = power_vref_avg*1e6
echo "power_vdd_uw = $&power_vdd_uw"
echo "power_vref_uw = $&power_vref_uw"

* own CPU time, for the CPU table
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
