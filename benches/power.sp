* Binmod macro power from VDD and VREF, and its ones-density, channel 0 at +100 mV

.include spice/binmod.spice
.include spice/binmod_macro.spice

* At 0 V a noiseless loop with a balanced start sits in its 0101 idle tone
* and reads exactly 0.5 whatever the wiring adds, so the macro runs at
* +100 mV, where 5 mV more moves the density by about the ideal 0.25 % FS
* (macro notes).
.param vin=0.1
.param vcm=0.6
.param lf_cm=0.30

* supplies
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vref_src vref_in 0 {vref}
rref vref_in vref 10

* channel 0 differential, 1 kohm per side
vsig0p in0p_src 0 {vcm + vin/2}
ri0p in0p_src vin0p 1k
vsig0n in0n_src 0 {vcm - vin/2}
ri0n in0n_src vin0n 1k

* the other channels at the common mode
vcm_src cm_src 0 {vcm}
ri1p cm_src vin1p 1k
ri1n cm_src vin1n 1k
ri2p cm_src vin2p 1k
ri2n cm_src vin2n 1k
ri3p cm_src vin3p 1k
ri3n cm_src vin3n 1k

* channel 0 straight: SEL and CHOP held low by their drivers
vsel0 sel0_src 0 0
rsel0 sel0_src sel0 100
vsel1 sel1_src 0 0
rsel1 sel1_src sel1 100
vchop chop_src 0 0
rchop chop_src chop 100

* 2 MHz clock, 1 ns edges, 100 ohm
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclk clk_src clk 100

xmac vin0p vin0n vin1p vin1n vin2p vin2n vin3p vin3n sel0 sel1 chop clk bs vdd vref 0 binmod_macro
cbs bs 0 20f

.ic v(xmac.xmod.xlf.x1p)={lf_cm} v(xmac.xmod.xlf.x1n)={lf_cm}
.ic v(xmac.xmod.outp)={lf_cm} v(xmac.xmod.outn)={lf_cm}
.ic v(xmac.xmod.xlf.zp)={lf_cm} v(xmac.xmod.xlf.zn)={lf_cm}

.save v(clk) v(bs) v(vdd) v(vdd_src) v(vref_in) i(vsup) i(vref_src) v(in0p_src) v(in0n_src)
.save v(xmac.xmod.xlf.x1p) v(xmac.xmod.xlf.x1n) v(xmac.xmod.xlf.zp) v(xmac.xmod.xlf.zn)

.control
tran 20n 160.5u 0 5n

* a run that stops early still leaves vectors for meas
let tend = time[length(time) - 1]
if tend < 160.4e-6
  echo "power: transient ended early"
  quit 1
end

* BS and the channel's own input for the density error, which shows a
* clock or Q edge coupled onto x2 or into the inputs
write density_in.raw v(clk) v(bs) v(vdd) v(in0p_src) v(in0n_src)

* charge on c1 and c2 at the start
let c1_start_mv = 1e3 * (v(xmac.xmod.xlf.x1p)[0] - v(xmac.xmod.xlf.x1n)[0])
let c2_start_mv = 1e3 * (v(xmac.xmod.xlf.zp)[0] - v(xmac.xmod.xlf.zn)[0])
echo "c1_start_mv = $&c1_start_mv"
echo "c2_start_mv = $&c2_start_mv"

* An .ic that misses the filter's nets would leave charge worth several
* % FS in the window.
if abs(c1_start_mv) > 2 | abs(c2_start_mv) > 2
  echo "power: the balanced start left more than 2 mV across c1 or c2"
  quit 1
end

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
