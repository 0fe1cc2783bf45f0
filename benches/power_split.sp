* Binmod power at 0 V input, split by block, each block on its own supply

.include spice/binmod.spice

.param vcm=0.6
.param lf_cm=0.30

* One source for each block. The loop filter has no supply of its own, so its
* share comes from the DAC on VREF and from the input sources.
vcore_src core_src 0 {vdd}
rcore core_src vdd_core 1
vclkbuf_src clkbuf_src 0 {vdd}
rclkbuf clkbuf_src vdd_clkbuf 1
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

* the leaves of binmod, as in its own subcircuit
xclk clk done cke ckl vdd_clkbuf 0 binmod_clkbuf
xcore outp outn cke ckl oaip oain lp ln done bs qb vdd_core 0 binmod_core
xdac bs qb dacp dacn vref 0 binmod_dac
xlf vinp vinn dacp dacn outp outn 0 binmod_lf
cbs bs 0 20f

.ic v(xlf.x1p)={lf_cm} v(xlf.x1n)={lf_cm}
.ic v(outp)={lf_cm} v(outn)={lf_cm}
.ic v(xlf.zp)={lf_cm} v(xlf.zn)={lf_cm}

.save v(core_src) v(clkbuf_src) v(vref_in) v(inp_src) v(inn_src) i(vcore_src) i(vclkbuf_src) i(vref_src) i(vsigp) i(vsign)

.control
tran 20n 160.5u 0 5n

let tend = time[length(time) - 1]
if tend < 160.4e-6
  echo "power_split: transient ended early"
  quit 1
end

* window of the 256 cycles after the first 64, as in power
let power_core = -v(core_src)*i(vcore_src)
let power_clkbuf = -v(clkbuf_src)*i(vclkbuf_src)
let power_vref = -v(vref_in)*i(vref_src)
let power_input = -(v(inp_src)*i(vsigp) + v(inn_src)*i(vsign))
meas tran power_core_avg avg power_core from=32.1u to=160.1u
meas tran power_clkbuf_avg avg power_clkbuf from=32.1u to=160.1u
meas tran power_vref_avg avg power_vref from=32.1u to=160.1u
meas tran power_input_avg avg power_input from=32.1u to=160.1u
let power_core_uw = power_core_avg*1e6
let power_clkbuf_uw = power_clkbuf_avg*1e6
let power_vref_uw = power_vref_avg*1e6
let power_input_uw = power_input_avg*1e6
let power_uw = power_core_uw + power_clkbuf_uw + power_vref_uw
echo "power_core_uw = $&power_core_uw"
echo "power_clkbuf_uw = $&power_clkbuf_uw"
echo "power_vref_uw = $&power_vref_uw"
echo "power_input_uw = $&power_input_uw"
echo "power_uw = $&power_uw"

* own CPU time, for the CPU table
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
