* Binmod macro at one DC input on channel 0, straight or crossed, balanced start

.include spice/binmod.spice
.include spice/binmod_macro.spice

* The chop_residual bench sets vin and chop for each phase.
.param vin=0.02
.param chop=0
.param sel0=0
.param sel1=0
.param vcm=0.6
.param lf_cm=0.30

* supplies
vsup vdd_src 0 {vdd}
rsup vdd_src vdd 1
vref_src vref_in 0 {vref}
rref vref_in vref 10

* channel 0 at vin, 1 kohm per side
vsig0p in0p_src 0 {vcm + vin/2}
ri0p in0p_src vin0p 1k
vsig0n in0n_src 0 {vcm - vin/2}
ri0n in0n_src vin0n 1k

* channels 1 to 3 at the common mode, 1 kohm per side
vcm_idle cm_src 0 {vcm}
ri1p cm_src vin1p 1k
ri1n cm_src vin1n 1k
ri2p cm_src vin2p 1k
ri2n cm_src vin2n 1k
ri3p cm_src vin3p 1k
ri3n cm_src vin3n 1k

* Channel and phase settle to their levels with 1 ns edges at 10 ns, before the
* first clock rise at 100 ns, so the operating point at the start sees all three low.
vsel0 sel0 0 pulse(0 {sel0*vdd} 10n 1n 1n 1 2)
vsel1 sel1 0 pulse(0 {sel1*vdd} 10n 1n 1n 1 2)
vchop chop 0 pulse(0 {chop*vdd} 10n 1n 1n 1 2)

* 2 MHz clock, 1 ns edges, 100 ohm
vclk clk_src 0 pulse(0 {vdd} 100n 1n 1n 249n 500n)
rclk clk_src clk 100

xmacro vin0p vin0n vin1p vin1n vin2p vin2n vin3p vin3n sel0 sel1 chop clk bs vdd vref 0 binmod_macro
cbs bs 0 20f

* balanced filter at the start
.ic v(xmacro.xmod.xlf.x1p)={lf_cm} v(xmacro.xmod.xlf.x1n)={lf_cm}
.ic v(xmacro.xmod.outp)={lf_cm} v(xmacro.xmod.outn)={lf_cm}
.ic v(xmacro.xmod.xlf.zp)={lf_cm} v(xmacro.xmod.xlf.zn)={lf_cm}

.save v(clk) v(bs) v(vdd) v(xmacro.inp) v(xmacro.inn)
.save v(xmacro.xmod.xlf.x1p) v(xmacro.xmod.xlf.x1n) v(xmacro.xmod.xlf.zp) v(xmacro.xmod.xlf.zn)

.control
tran 20n 160.5u 0 5n

* a run that stops early still leaves vectors for meas
let tend = time[length(time) - 1]
if tend < 160.4e-6
  echo "chop: transient ended early"
  quit 1
end
write chop.raw v(clk) v(bs) v(vdd)

* charge on c1 and c2 at the start
let c1_start_mv = 1e3 * (v(xmacro.xmod.xlf.x1p)[0] - v(xmacro.xmod.xlf.x1n)[0])
let c2_start_mv = 1e3 * (v(xmacro.xmod.xlf.zp)[0] - v(xmacro.xmod.xlf.zn)[0])
echo "c1_start_mv = $&c1_start_mv"
echo "c2_start_mv = $&c2_start_mv"

* The filter's input over the window, which the crossed phase turns over.
* meas takes no v(a,b) of hierarchical nets, so the difference is a vector.
let filter_in = v(xmacro.inp) - v(xmacro.inn)
meas tran filter_in_avg avg filter_in from=32.1u to=160.1u
let filter_in_mv = filter_in_avg*1e3
echo "filter_in_mv = $&filter_in_mv"

* own CPU time, for the CPU table
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
