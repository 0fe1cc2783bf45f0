Binmod input switch matrix leakage error, channel 0 selected, the others at full scale

* supply and DAC nodes at their mean
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vdac dac 0 {vref/2}

* every channel through 1 kOhm a side about the 0.6 V common mode, levels set below
vs0p src0p 0 0.6
vs0n src0n 0 0.6
vs1p src1p 0 0.6
vs1n src1n 0 0.6
vs2p src2p 0 0.6
vs2n src2n 0 0.6
vs3p src3p 0 0.6
vs3n src3n 0 0.6
r0p src0p vin0p 1k
r0n src0n vin0n 1k
r1p src1p vin1p 1k
r1n src1n vin1n 1k
r2p src2p vin2p 1k
r2n src2n vin2n 1k
r3p src3p vin3p 1k
r3n src3n vin3n 1k

* SEL = 0, CHOP = 0
xmux vin0p vin0n vin1p vin1n vin2p vin2n vin3p vin3n 0 0 0 inp inn vdd 0 binmod_inmux

* the filter, behind ammeters for its input currents; the test currents
* measure the series resistance of each side
vmp inp lfp 0
vmn inn lfn 0
xlf lfp lfn dac dac outp outn 0 binmod_lf
itestp 0 inp 0
itestn 0 inn 0

.control
* The error is the part of INP - INN that the leakage moves. The load current
* alone would leave each output at its source level less the load current
* times that side's series resistance (1 kOhm and the on gate), which a
* second operating point with 1 uA more into each output measures. What the
* output misses of that level, differenced between the sides, is the error:
* it counts every current that the off gates take from the output node and
* from the selected pins, and none of the intended drop.
* The running worsts are variables because each op starts a new plot.
set leak_max = 0
set leak_1v_max = 0
foreach others 1 -1
  foreach vin 0 0.4 -0.4 0.8 -0.8 1.0 -1.0
    let level_p = 0.6 + $vin / 2
    let level_n = 0.6 - $vin / 2
    let far_p = 0.6 + $others / 2
    let far_n = 0.6 - $others / 2
    alter vs0p dc = $&level_p
    alter vs0n dc = $&level_n
    alter vs1p dc = $&far_p
    alter vs1n dc = $&far_n
    alter vs2p dc = $&far_p
    alter vs2n dc = $&far_n
    alter vs3p dc = $&far_p
    alter vs3n dc = $&far_n

    alter itestp dc = 0
    alter itestn dc = 0
    op
    let out_p = v(inp)
    let out_n = v(inn)
    let load_p = i(vmp)
    let load_n = i(vmn)
    set out_p = "$&out_p"
    set out_n = "$&out_n"
    set load_p = "$&load_p"
    set load_n = "$&load_n"

    alter itestp dc = 1u
    alter itestn dc = 1u
    op
    let series_p = (v(inp) - $out_p) / 1u
    let series_n = (v(inn) - $out_n) / 1u
    let miss_p = $&level_p - $load_p * series_p - $out_p
    let miss_n = $&level_n - $load_n * series_n - $out_n
    let error_pct = 100 * abs(miss_p - miss_n) / 2
    echo "inmux_leak: vin $vin V, others $others V: $&error_pct % FS, series $&series_p and $&series_n Ohm"
    if abs($vin) > 0.9
      let worst = max($leak_1v_max, error_pct)
      set leak_1v_max = "$&worst"
    else
      let worst = max($leak_max, error_pct)
      set leak_max = "$&worst"
    end
  end
end
echo "leak_pct = $leak_max"
echo "leak_1v_pct = $leak_1v_max"

* own CPU time, for the CPU table
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
