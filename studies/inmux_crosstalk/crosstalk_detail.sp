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

.control
* detail at two biases
foreach sel 0.4 0.8
  foreach off 1.0
    let sel_p = 0.6 + $sel / 2
    let sel_n = 0.6 - $sel / 2
    let off_p = 0.6 + $off / 2
    let off_n = 0.6 - $off / 2
    alter vselp dc = $&sel_p
    alter vseln dc = $&sel_n
    alter voffp dc = $&off_p
    alter voffn dc = $&off_n
    ac lin 1 2.5k 2.5k
    foreach chop 0 1
      let ref = mag(v(c{$chop}d0_outp) - v(c{$chop}d0_outn))
      foreach driven 1 2 3
        let leak = v(c{$chop}d{$driven}_outp) - v(c{$chop}d{$driven}_outn)
        let re_db = 20 * log10(abs(real(leak)) / ref)
        let im_db = 20 * log10(abs(imag(leak)) / ref)
        let rsign = real(leak) / abs(real(leak))
        echo "detail sel $sel off $off chop $chop ch $driven real $&re_db dB sign $&rsign imag $&im_db dB"
        if $chop = 0
          if $driven = 1
            foreach line en1s en1s_b en1x en1x_b en2s_b
              let gl = v(xmux_c0d1.{$line})
              let gl_re = real(gl) * 1e9
              let gl_im = imag(gl) * 1e9
              echo "gate line $line real $&gl_re nV imag $&gl_im nV"
            end
            let dp = real(v(c0d1_outp)) * 1e9
            let dn = real(v(c0d1_outn)) * 1e9
            let pp = real(v(c0d1_1p))
            let pn = real(v(c0d1_1n))
            echo "outputs real INP $&dp nV INN $&dn nV, pins $&pp $&pn V"
          end
        end
      end
    end
  end
end
echo "detail_done = 1"
.endc

.end
