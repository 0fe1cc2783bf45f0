* Binmod ones-density at -400, 0 and +400 mV

.include spice/binmod.spice

.param vin=0
.param vcm=0.6
.param lf_cm=0.30

* supplies
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vref_src vref_in 0 {vref}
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

* The filter starts balanced at its common mode. From an .op start with a
* static DAC it would hold (vin +- vref)/2 and still be recovering in the window.
.ic v(xmod.xlf.x1p)={lf_cm} v(xmod.xlf.x1n)={lf_cm}
.ic v(xmod.outp)={lf_cm} v(xmod.outn)={lf_cm}
.ic v(xmod.xlf.zp)={lf_cm} v(xmod.xlf.zn)={lf_cm}

.save v(clk) v(bs) v(vdd)

.control
* A 5 ns step limit: with 20 ns steps the step after a clock-edge breakpoint
* collapsed now and then (timestep too small) at a corner of the clock pulse.
alterparam vin=-0.4
reset
tran 20n 160.5u 0 5n
write density_m400.raw v(clk) v(bs) v(vdd)
destroy all

alterparam vin=0
reset
tran 20n 160.5u 0 5n
write density_0.raw v(clk) v(bs) v(vdd)
destroy all

alterparam vin=0.4
reset
tran 20n 160.5u 0 5n
write density_p400.raw v(clk) v(bs) v(vdd)

* own CPU time, for the CPU table
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
