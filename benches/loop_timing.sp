* Binmod clock-to-DAC delay: CLK fall through the clock buffer, the flip-flop and the DAC

* supplies: VDD through 1 Ohm, VREF through 10 Ohm
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vref_src vref_in 0 {vref}
rref vref_in vref 10

* 2 MHz clock, 1 ns edges, 100 Ohm
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclk clk_src clk 100
xclk clk done cke ckl vdd 0 binmod_clkbuf

* Core inputs at 0.30 V through 30 kOhm, +-50 mV in turn, so that BS toggles
* at every CLK fall. Decisions at 100, 600, 1100 and 1600 ns.
.param cm=0.30
vdiff diff 0 pwl(0 0.05 350n 0.05 351n -0.05 850n -0.05 851n 0.05 1350n 0.05 1351n -0.05)
einp inp_src 0 vol='cm + v(diff)/2'
einn inn_src 0 vol='cm - v(diff)/2'
rinp inp_src inp 30k
rinn inn_src inn 30k
cinp inp 0 10f
cinn inn 0 10f
xcore inp inn cke ckl oaip oain lp ln done bs qb vdd 0 binmod_core
cbs bs 0 20f

* the DAC drives the loop filter, inputs at 0.6 V through 1 kOhm
xdac bs qb dacp dacn vref 0 binmod_dac
vcm cm 0 0.6
rsrcp cm vinp 1k
rsrcn cm vinn 1k
xlf vinp vinn dacp dacn outp outn 0 binmod_lf
cloadp outp 0 5f
cloadn outn 0 5f

* the control block cannot read parameters
vhalfdd half_vdd 0 {vdd/2}
vhalfref half_ref 0 {vref/2}

.save v(clk) v(bs) v(dacp) v(half_vdd) v(half_ref)

.control
tran 20p 2.2u 0 1n
let hdd = v(half_vdd)[0]
let href = v(half_ref)[0]

* CLK falls at 351, 851, 1351 and 1851 ns, and BS rises after the first and
* third. BS starts where the operating point left the flip-flop, so the edges
* are counted only from the third fall on.
meas tran tclk_one when v(clk)=$&hdd fall=3
meas tran tclk_zero when v(clk)=$&hdd fall=4
meas tran tbs_one when v(bs)=$&hdd rise=1 from=1.3u
meas tran tbs_zero when v(bs)=$&hdd fall=1 from=1.8u
meas tran tdac_one when v(dacp)=$&href fall=1 from=1.3u
meas tran tdac_zero when v(dacp)=$&href rise=1 from=1.8u
let clk_to_bs_one_ns = (tbs_one - tclk_one) * 1e9
let clk_to_bs_zero_ns = (tbs_zero - tclk_zero) * 1e9
let clk_to_dac_one_ns = (tdac_one - tclk_one) * 1e9
let clk_to_dac_zero_ns = (tdac_zero - tclk_zero) * 1e9
print clk_to_bs_one_ns clk_to_bs_zero_ns
print clk_to_dac_one_ns clk_to_dac_zero_ns

* own CPU time, for the CPU table
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
