* Binmod start-up at 0 V with VDD and VREF ramped from 0 V

.include spice/binmod.spice

.param vcm=0.6

* supplies ramp from 0 V in 5 us
vsup vdd_src 0 pwl(0 0 5u {vdd})
rsup vdd_src vdd 1
vref_src vref_in 0 pwl(0 0 5u {vref})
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

* No .ic here. With both supplies at 0 V and a 0 V input the operating point
* is already balanced, and the start from there is what this bench checks.

.save v(clk) v(bs) v(vdd)

.control
tran 20n 160.5u 0 5n
write startup.raw v(clk) v(bs) v(vdd)

* own CPU time, for the CPU table
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
