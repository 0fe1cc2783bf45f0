Binmod input switch matrix on-resistance, all 16 gates over the pin range

* supply, DAC nodes at their mean, select levels
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vdac dac 0 {vref/2}
vone one 0 {vdd}

* One matrix for each SEL and CHOP. The selected pins take the sweep through
* 1 kOhm each and the idle pins share one 1 kOhm. Each output sinks 10 uA
* besides its filter's input current. Net tpI is the output that pin spI
* drives in matrix I, which is INN when CHOP = 1.
vsweep sweep 0 0.6
ridle sweep idle 1k

* SEL = 0, CHOP = 0
rsp0 sweep sp0 1k
rsn0 sweep sn0 1k
xmux0 sp0 sn0 idle idle idle idle idle idle 0 0 0 tp0 tn0 vdd 0 binmod_inmux
itp0 tp0 0 10u
itn0 tn0 0 10u
xlf0 tp0 tn0 dac dac f0p f0n 0 binmod_lf

* SEL = 0, CHOP = 1
rsp1 sweep sp1 1k
rsn1 sweep sn1 1k
xmux1 sp1 sn1 idle idle idle idle idle idle 0 0 one tn1 tp1 vdd 0 binmod_inmux
itp1 tp1 0 10u
itn1 tn1 0 10u
xlf1 tn1 tp1 dac dac f1p f1n 0 binmod_lf

* SEL = 1, CHOP = 0
rsp2 sweep sp2 1k
rsn2 sweep sn2 1k
xmux2 idle idle sp2 sn2 idle idle idle idle one 0 0 tp2 tn2 vdd 0 binmod_inmux
itp2 tp2 0 10u
itn2 tn2 0 10u
xlf2 tp2 tn2 dac dac f2p f2n 0 binmod_lf

* SEL = 1, CHOP = 1
rsp3 sweep sp3 1k
rsn3 sweep sn3 1k
xmux3 idle idle sp3 sn3 idle idle idle idle one 0 one tn3 tp3 vdd 0 binmod_inmux
itp3 tp3 0 10u
itn3 tn3 0 10u
xlf3 tn3 tp3 dac dac f3p f3n 0 binmod_lf

* SEL = 2, CHOP = 0
rsp4 sweep sp4 1k
rsn4 sweep sn4 1k
xmux4 idle idle idle idle sp4 sn4 idle idle 0 one 0 tp4 tn4 vdd 0 binmod_inmux
itp4 tp4 0 10u
itn4 tn4 0 10u
xlf4 tp4 tn4 dac dac f4p f4n 0 binmod_lf

* SEL = 2, CHOP = 1
rsp5 sweep sp5 1k
rsn5 sweep sn5 1k
xmux5 idle idle idle idle sp5 sn5 idle idle 0 one one tn5 tp5 vdd 0 binmod_inmux
itp5 tp5 0 10u
itn5 tn5 0 10u
xlf5 tn5 tp5 dac dac f5p f5n 0 binmod_lf

* SEL = 3, CHOP = 0
rsp6 sweep sp6 1k
rsn6 sweep sn6 1k
xmux6 idle idle idle idle idle idle sp6 sn6 one one 0 tp6 tn6 vdd 0 binmod_inmux
itp6 tp6 0 10u
itn6 tn6 0 10u
xlf6 tp6 tn6 dac dac f6p f6n 0 binmod_lf

* SEL = 3, CHOP = 1
rsp7 sweep sp7 1k
rsn7 sweep sn7 1k
xmux7 idle idle idle idle idle idle sp7 sn7 one one one tn7 tp7 vdd 0 binmod_inmux
itp7 tp7 0 10u
itn7 tn7 0 10u
xlf7 tn7 tp7 dac dac f7p f7n 0 binmod_lf

.control
* The pins sit 10 to 12 mV below the sweep, so it starts and ends 20 mV
* beyond the 0.1 to 1.1 V range.
dc vsweep 0.08 1.12 0.01

* Each gate's resistance is the drop across it over the current in its pin's
* 1 kOhm, which carries the test current and the filter's.
if length(sweep) < 105
  echo "inmux_ron: the sweep stopped short"
  quit 1
end
let ron_straight = 0
let ron_crossed = 0
foreach i 0 1 2 3 4 5 6 7
  let ron_p = (v(sp$i) - v(tp$i)) / ((v(sweep) - v(sp$i)) / 1k)
  let ron_n = (v(sn$i) - v(tn$i)) / ((v(sweep) - v(sn$i)) / 1k)
  let peak_p = vecmax(ron_p)
  let peak_n = vecmax(ron_n)
  let peak = max(peak_p, peak_n)
  let at_p = vecmax((ron_p >= peak_p) * v(sp$i))
  let at_n = vecmax((ron_n >= peak_n) * v(sn$i))
  echo "inmux_ron: matrix $i, P pin peak $&peak_p Ohm at $&at_p V, N pin peak $&peak_n Ohm at $&at_n V"
  if $i % 2 = 0
    let ron_straight = max(ron_straight, peak)
  else
    let ron_crossed = max(ron_crossed, peak)
  end
end
let ron_worst = max(ron_straight, ron_crossed)
print ron_straight ron_crossed ron_worst

* own CPU time, for the CPU table
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
