* Binmod ones-density shift at +400 mV between the supply ends

.include spice/binmod.spice

.param vin=0.4
.param vcm=0.6
.param lf_cm=0.30
.param high=0
.param vdd_run={vdd_low + high*(vdd_high - vdd_low)}

* supplies, VDD at one end of its range
vsup vdd_src 0 {vdd_run}
rsup vdd_src vdd 1
vref_src vref_in 0 {vref}
rref vref_in vref 10

* differential input, 1 kohm per side
vsigp inp_src 0 {vcm + vin/2}
rip inp_src vinp 1k
vsign inn_src 0 {vcm - vin/2}
rin inn_src vinn 1k

* 2 MHz clock at the VDD level, 1 ns edges, 100 ohm
vclk clk_src 0 pulse(0 {vdd_run} 100n 1n 1n 249n 500n)
rclk clk_src clk 100

xmod vinp vinn clk bs vdd vref 0 binmod
cbs bs 0 20f

.ic v(xmod.xlf.x1p)={lf_cm} v(xmod.xlf.x1n)={lf_cm}
.ic v(xmod.outp)={lf_cm} v(xmod.outn)={lf_cm}
.ic v(xmod.xlf.zp)={lf_cm} v(xmod.xlf.zn)={lf_cm}

.save v(clk) v(bs) v(vdd)

.control
alterparam high=0
reset
tran 20n 160.5u 0 5n
write shift_low.raw v(clk) v(bs) v(vdd)
destroy all

alterparam high=1
reset
tran 20n 160.5u 0 5n
write shift_high.raw v(clk) v(bs) v(vdd)

* own CPU time, for the CPU table
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
