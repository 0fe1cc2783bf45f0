Binmod input switch matrix crosstalk, an off channel at 2.5 kHz against the selected channel

* supply, DAC nodes at their mean, select level
vdd vdd_src 0 {vdd}
rdd vdd_src vdd 1
vdac dac 0 {vref/2}
vone one 0 {vdd}

* DC levels of the selected channel (channel 0) and of the off channels, set below
vselp selp 0 0.6
vseln seln 0 0.6
voffp offp 0 0.6
voffn offn 0 0.6

* Eight matrices, all on channel 0: for each CHOP, one with channel 0 driven
* (the reference) and one for each off channel driven. The driven channel
* takes 1 V differential AC over its DC level, and every pin has its 1 kOhm.

* CHOP = 0, the reference
vac_c0d0_0p c0d0_a0p selp dc 0 ac 0.5
r_c0d0_0p c0d0_a0p c0d0_0p 1k
vac_c0d0_0n c0d0_a0n seln dc 0 ac 0.5 180
r_c0d0_0n c0d0_a0n c0d0_0n 1k
r_c0d0_1p offp c0d0_1p 1k
r_c0d0_1n offn c0d0_1n 1k
r_c0d0_2p offp c0d0_2p 1k
r_c0d0_2n offn c0d0_2n 1k
r_c0d0_3p offp c0d0_3p 1k
r_c0d0_3n offn c0d0_3n 1k
xmux_c0d0 c0d0_0p c0d0_0n c0d0_1p c0d0_1n c0d0_2p c0d0_2n c0d0_3p c0d0_3n 0 0 0 c0d0_outp c0d0_outn vdd 0 binmod_inmux
xlf_c0d0 c0d0_outp c0d0_outn dac dac c0d0_fp c0d0_fn 0 binmod_lf

* CHOP = 0, channel 1 driven
r_c0d1_0p selp c0d1_0p 1k
r_c0d1_0n seln c0d1_0n 1k
vac_c0d1_1p c0d1_a1p offp dc 0 ac 0.5
r_c0d1_1p c0d1_a1p c0d1_1p 1k
vac_c0d1_1n c0d1_a1n offn dc 0 ac 0.5 180
r_c0d1_1n c0d1_a1n c0d1_1n 1k
r_c0d1_2p offp c0d1_2p 1k
r_c0d1_2n offn c0d1_2n 1k
r_c0d1_3p offp c0d1_3p 1k
r_c0d1_3n offn c0d1_3n 1k
xmux_c0d1 c0d1_0p c0d1_0n c0d1_1p c0d1_1n c0d1_2p c0d1_2n c0d1_3p c0d1_3n 0 0 0 c0d1_outp c0d1_outn vdd 0 binmod_inmux
xlf_c0d1 c0d1_outp c0d1_outn dac dac c0d1_fp c0d1_fn 0 binmod_lf

* CHOP = 0, channel 2 driven
r_c0d2_0p selp c0d2_0p 1k
r_c0d2_0n seln c0d2_0n 1k
r_c0d2_1p offp c0d2_1p 1k
r_c0d2_1n offn c0d2_1n 1k
vac_c0d2_2p c0d2_a2p offp dc 0 ac 0.5
r_c0d2_2p c0d2_a2p c0d2_2p 1k
vac_c0d2_2n c0d2_a2n offn dc 0 ac 0.5 180
r_c0d2_2n c0d2_a2n c0d2_2n 1k
r_c0d2_3p offp c0d2_3p 1k
r_c0d2_3n offn c0d2_3n 1k
xmux_c0d2 c0d2_0p c0d2_0n c0d2_1p c0d2_1n c0d2_2p c0d2_2n c0d2_3p c0d2_3n 0 0 0 c0d2_outp c0d2_outn vdd 0 binmod_inmux
xlf_c0d2 c0d2_outp c0d2_outn dac dac c0d2_fp c0d2_fn 0 binmod_lf

* CHOP = 0, channel 3 driven
r_c0d3_0p selp c0d3_0p 1k
r_c0d3_0n seln c0d3_0n 1k
r_c0d3_1p offp c0d3_1p 1k
r_c0d3_1n offn c0d3_1n 1k
r_c0d3_2p offp c0d3_2p 1k
r_c0d3_2n offn c0d3_2n 1k
vac_c0d3_3p c0d3_a3p offp dc 0 ac 0.5
r_c0d3_3p c0d3_a3p c0d3_3p 1k
vac_c0d3_3n c0d3_a3n offn dc 0 ac 0.5 180
r_c0d3_3n c0d3_a3n c0d3_3n 1k
xmux_c0d3 c0d3_0p c0d3_0n c0d3_1p c0d3_1n c0d3_2p c0d3_2n c0d3_3p c0d3_3n 0 0 0 c0d3_outp c0d3_outn vdd 0 binmod_inmux
xlf_c0d3 c0d3_outp c0d3_outn dac dac c0d3_fp c0d3_fn 0 binmod_lf

* CHOP = 1, the reference
vac_c1d0_0p c1d0_a0p selp dc 0 ac 0.5
r_c1d0_0p c1d0_a0p c1d0_0p 1k
vac_c1d0_0n c1d0_a0n seln dc 0 ac 0.5 180
r_c1d0_0n c1d0_a0n c1d0_0n 1k
r_c1d0_1p offp c1d0_1p 1k
r_c1d0_1n offn c1d0_1n 1k
r_c1d0_2p offp c1d0_2p 1k
r_c1d0_2n offn c1d0_2n 1k
r_c1d0_3p offp c1d0_3p 1k
r_c1d0_3n offn c1d0_3n 1k
xmux_c1d0 c1d0_0p c1d0_0n c1d0_1p c1d0_1n c1d0_2p c1d0_2n c1d0_3p c1d0_3n 0 0 one c1d0_outn c1d0_outp vdd 0 binmod_inmux
xlf_c1d0 c1d0_outn c1d0_outp dac dac c1d0_fp c1d0_fn 0 binmod_lf

* CHOP = 1, channel 1 driven
r_c1d1_0p selp c1d1_0p 1k
r_c1d1_0n seln c1d1_0n 1k
vac_c1d1_1p c1d1_a1p offp dc 0 ac 0.5
r_c1d1_1p c1d1_a1p c1d1_1p 1k
vac_c1d1_1n c1d1_a1n offn dc 0 ac 0.5 180
r_c1d1_1n c1d1_a1n c1d1_1n 1k
r_c1d1_2p offp c1d1_2p 1k
r_c1d1_2n offn c1d1_2n 1k
r_c1d1_3p offp c1d1_3p 1k
r_c1d1_3n offn c1d1_3n 1k
xmux_c1d1 c1d1_0p c1d1_0n c1d1_1p c1d1_1n c1d1_2p c1d1_2n c1d1_3p c1d1_3n 0 0 one c1d1_outn c1d1_outp vdd 0 binmod_inmux
xlf_c1d1 c1d1_outn c1d1_outp dac dac c1d1_fp c1d1_fn 0 binmod_lf

* CHOP = 1, channel 2 driven
r_c1d2_0p selp c1d2_0p 1k
r_c1d2_0n seln c1d2_0n 1k
r_c1d2_1p offp c1d2_1p 1k
r_c1d2_1n offn c1d2_1n 1k
vac_c1d2_2p c1d2_a2p offp dc 0 ac 0.5
r_c1d2_2p c1d2_a2p c1d2_2p 1k
vac_c1d2_2n c1d2_a2n offn dc 0 ac 0.5 180
r_c1d2_2n c1d2_a2n c1d2_2n 1k
r_c1d2_3p offp c1d2_3p 1k
r_c1d2_3n offn c1d2_3n 1k
xmux_c1d2 c1d2_0p c1d2_0n c1d2_1p c1d2_1n c1d2_2p c1d2_2n c1d2_3p c1d2_3n 0 0 one c1d2_outn c1d2_outp vdd 0 binmod_inmux
xlf_c1d2 c1d2_outn c1d2_outp dac dac c1d2_fp c1d2_fn 0 binmod_lf

* CHOP = 1, channel 3 driven
r_c1d3_0p selp c1d3_0p 1k
r_c1d3_0n seln c1d3_0n 1k
r_c1d3_1p offp c1d3_1p 1k
r_c1d3_1n offn c1d3_1n 1k
r_c1d3_2p offp c1d3_2p 1k
r_c1d3_2n offn c1d3_2n 1k
vac_c1d3_3p c1d3_a3p offp dc 0 ac 0.5
r_c1d3_3p c1d3_a3p c1d3_3p 1k
vac_c1d3_3n c1d3_a3n offn dc 0 ac 0.5 180
r_c1d3_3n c1d3_a3n c1d3_3n 1k
xmux_c1d3 c1d3_0p c1d3_0n c1d3_1p c1d3_1n c1d3_2p c1d3_2n c1d3_3p c1d3_3n 0 0 one c1d3_outn c1d3_outp vdd 0 binmod_inmux
xlf_c1d3 c1d3_outn c1d3_outp dac dac c1d3_fp c1d3_fn 0 binmod_lf

* Each ac run solves its operating point from scratch. KLU and the decoder
* levels below as its starting point (about 20 Newton iterations instead of
* 70) halve the CPU, and every printed figure stays the same.
.options klu

* decoder levels, CHOP 0 then CHOP 1, channel 0 selected
.nodeset v(xmux_c0d0.en0s)={vdd} v(xmux_c0d0.en0s_b)=0 v(xmux_c0d0.en0x)=0 v(xmux_c0d0.en0x_b)={vdd}
.nodeset v(xmux_c0d0.en1s)=0 v(xmux_c0d0.en1s_b)={vdd} v(xmux_c0d0.en1x)=0 v(xmux_c0d0.en1x_b)={vdd}
.nodeset v(xmux_c0d0.en2s)=0 v(xmux_c0d0.en2s_b)={vdd} v(xmux_c0d0.en2x)=0 v(xmux_c0d0.en2x_b)={vdd}
.nodeset v(xmux_c0d0.en3s)=0 v(xmux_c0d0.en3s_b)={vdd} v(xmux_c0d0.en3x)=0 v(xmux_c0d0.en3x_b)={vdd}
.nodeset v(xmux_c0d0.sel0_b)={vdd} v(xmux_c0d0.sel1_b)={vdd} v(xmux_c0d0.chop_b)={vdd}
.nodeset v(xmux_c0d1.en0s)={vdd} v(xmux_c0d1.en0s_b)=0 v(xmux_c0d1.en0x)=0 v(xmux_c0d1.en0x_b)={vdd}
.nodeset v(xmux_c0d1.en1s)=0 v(xmux_c0d1.en1s_b)={vdd} v(xmux_c0d1.en1x)=0 v(xmux_c0d1.en1x_b)={vdd}
.nodeset v(xmux_c0d1.en2s)=0 v(xmux_c0d1.en2s_b)={vdd} v(xmux_c0d1.en2x)=0 v(xmux_c0d1.en2x_b)={vdd}
.nodeset v(xmux_c0d1.en3s)=0 v(xmux_c0d1.en3s_b)={vdd} v(xmux_c0d1.en3x)=0 v(xmux_c0d1.en3x_b)={vdd}
.nodeset v(xmux_c0d1.sel0_b)={vdd} v(xmux_c0d1.sel1_b)={vdd} v(xmux_c0d1.chop_b)={vdd}
.nodeset v(xmux_c0d2.en0s)={vdd} v(xmux_c0d2.en0s_b)=0 v(xmux_c0d2.en0x)=0 v(xmux_c0d2.en0x_b)={vdd}
.nodeset v(xmux_c0d2.en1s)=0 v(xmux_c0d2.en1s_b)={vdd} v(xmux_c0d2.en1x)=0 v(xmux_c0d2.en1x_b)={vdd}
.nodeset v(xmux_c0d2.en2s)=0 v(xmux_c0d2.en2s_b)={vdd} v(xmux_c0d2.en2x)=0 v(xmux_c0d2.en2x_b)={vdd}
.nodeset v(xmux_c0d2.en3s)=0 v(xmux_c0d2.en3s_b)={vdd} v(xmux_c0d2.en3x)=0 v(xmux_c0d2.en3x_b)={vdd}
.nodeset v(xmux_c0d2.sel0_b)={vdd} v(xmux_c0d2.sel1_b)={vdd} v(xmux_c0d2.chop_b)={vdd}
.nodeset v(xmux_c0d3.en0s)={vdd} v(xmux_c0d3.en0s_b)=0 v(xmux_c0d3.en0x)=0 v(xmux_c0d3.en0x_b)={vdd}
.nodeset v(xmux_c0d3.en1s)=0 v(xmux_c0d3.en1s_b)={vdd} v(xmux_c0d3.en1x)=0 v(xmux_c0d3.en1x_b)={vdd}
.nodeset v(xmux_c0d3.en2s)=0 v(xmux_c0d3.en2s_b)={vdd} v(xmux_c0d3.en2x)=0 v(xmux_c0d3.en2x_b)={vdd}
.nodeset v(xmux_c0d3.en3s)=0 v(xmux_c0d3.en3s_b)={vdd} v(xmux_c0d3.en3x)=0 v(xmux_c0d3.en3x_b)={vdd}
.nodeset v(xmux_c0d3.sel0_b)={vdd} v(xmux_c0d3.sel1_b)={vdd} v(xmux_c0d3.chop_b)={vdd}
.nodeset v(xmux_c1d0.en0s)=0 v(xmux_c1d0.en0s_b)={vdd} v(xmux_c1d0.en0x)={vdd} v(xmux_c1d0.en0x_b)=0
.nodeset v(xmux_c1d0.en1s)=0 v(xmux_c1d0.en1s_b)={vdd} v(xmux_c1d0.en1x)=0 v(xmux_c1d0.en1x_b)={vdd}
.nodeset v(xmux_c1d0.en2s)=0 v(xmux_c1d0.en2s_b)={vdd} v(xmux_c1d0.en2x)=0 v(xmux_c1d0.en2x_b)={vdd}
.nodeset v(xmux_c1d0.en3s)=0 v(xmux_c1d0.en3s_b)={vdd} v(xmux_c1d0.en3x)=0 v(xmux_c1d0.en3x_b)={vdd}
.nodeset v(xmux_c1d0.sel0_b)={vdd} v(xmux_c1d0.sel1_b)={vdd} v(xmux_c1d0.chop_b)=0
.nodeset v(xmux_c1d1.en0s)=0 v(xmux_c1d1.en0s_b)={vdd} v(xmux_c1d1.en0x)={vdd} v(xmux_c1d1.en0x_b)=0
.nodeset v(xmux_c1d1.en1s)=0 v(xmux_c1d1.en1s_b)={vdd} v(xmux_c1d1.en1x)=0 v(xmux_c1d1.en1x_b)={vdd}
.nodeset v(xmux_c1d1.en2s)=0 v(xmux_c1d1.en2s_b)={vdd} v(xmux_c1d1.en2x)=0 v(xmux_c1d1.en2x_b)={vdd}
.nodeset v(xmux_c1d1.en3s)=0 v(xmux_c1d1.en3s_b)={vdd} v(xmux_c1d1.en3x)=0 v(xmux_c1d1.en3x_b)={vdd}
.nodeset v(xmux_c1d1.sel0_b)={vdd} v(xmux_c1d1.sel1_b)={vdd} v(xmux_c1d1.chop_b)=0
.nodeset v(xmux_c1d2.en0s)=0 v(xmux_c1d2.en0s_b)={vdd} v(xmux_c1d2.en0x)={vdd} v(xmux_c1d2.en0x_b)=0
.nodeset v(xmux_c1d2.en1s)=0 v(xmux_c1d2.en1s_b)={vdd} v(xmux_c1d2.en1x)=0 v(xmux_c1d2.en1x_b)={vdd}
.nodeset v(xmux_c1d2.en2s)=0 v(xmux_c1d2.en2s_b)={vdd} v(xmux_c1d2.en2x)=0 v(xmux_c1d2.en2x_b)={vdd}
.nodeset v(xmux_c1d2.en3s)=0 v(xmux_c1d2.en3s_b)={vdd} v(xmux_c1d2.en3x)=0 v(xmux_c1d2.en3x_b)={vdd}
.nodeset v(xmux_c1d2.sel0_b)={vdd} v(xmux_c1d2.sel1_b)={vdd} v(xmux_c1d2.chop_b)=0
.nodeset v(xmux_c1d3.en0s)=0 v(xmux_c1d3.en0s_b)={vdd} v(xmux_c1d3.en0x)={vdd} v(xmux_c1d3.en0x_b)=0
.nodeset v(xmux_c1d3.en1s)=0 v(xmux_c1d3.en1s_b)={vdd} v(xmux_c1d3.en1x)=0 v(xmux_c1d3.en1x_b)={vdd}
.nodeset v(xmux_c1d3.en2s)=0 v(xmux_c1d3.en2s_b)={vdd} v(xmux_c1d3.en2x)=0 v(xmux_c1d3.en2x_b)={vdd}
.nodeset v(xmux_c1d3.en3s)=0 v(xmux_c1d3.en3s_b)={vdd} v(xmux_c1d3.en3x)=0 v(xmux_c1d3.en3x_b)={vdd}
.nodeset v(xmux_c1d3.sel0_b)={vdd} v(xmux_c1d3.sel1_b)={vdd} v(xmux_c1d3.chop_b)=0

.control
* The selected channel at 0, +0.4 and +0.8 V (the negative side mirrors it),
* every off channel at 0, +-0.8 and +-1.0 V. The ratio is taken at each bias
* and each CHOP, and the worst is the figure. Also printed: the middle of the
* range, and the worst with the off channels within +-0.8 V. The running
* worsts are variables because each ac run starts a new plot.
set worst_db = -400
set worst_0v8_db = -400
foreach sel 0 0.4 0.8
  foreach off 0 0.8 -0.8 1.0 -1.0
    let sel_p = 0.6 + $sel / 2
    let sel_n = 0.6 - $sel / 2
    let off_p = 0.6 + $off / 2
    let off_n = 0.6 - $off / 2
    alter vselp dc = $&sel_p
    alter vseln dc = $&sel_n
    alter voffp dc = $&off_p
    alter voffn dc = $&off_n
    ac lin 1 2.5k 2.5k
    let bias_db = -400
    foreach chop 0 1
      let ref = mag(v(c{$chop}d0_outp) - v(c{$chop}d0_outn))
      foreach driven 1 2 3
        let leak = mag(v(c{$chop}d{$driven}_outp) - v(c{$chop}d{$driven}_outn))
        let ratio_db = 20 * log10(max(leak, 1e-20) / ref)
        let bias_db = max(bias_db, ratio_db)
      end
    end
    echo "inmux_crosstalk: selected $sel V, off $off V: $&bias_db dB, worst of both CHOP and the three off channels"
    let worst = max($worst_db, bias_db)
    set worst_db = "$&worst"
    if abs($off) < 0.9
      let worst = max($worst_0v8_db, bias_db)
      set worst_0v8_db = "$&worst"
    end
    if $sel = 0
      if $off = 0
        set mid_db = "$&bias_db"
      end
    end
  end
end
echo "crosstalk_db = $worst_db"
echo "crosstalk_mid_db = $mid_db"
echo "crosstalk_0v8_db = $worst_0v8_db"

* own CPU time, for the CPU table
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
