Binmod loop filter noise referred to the differential input (.noise estimate)

* input: 0.6 V common mode, 1 kOhm a side, the AC drive on the p side only
vcm cm 0 0.6
vdiff inp_src cm dc 0 ac 1
rsrcp inp_src inp 1k
rsrcn cm inn 1k

* supplies: VREF through 10 Ohm, flip-flop levels held static
vref vref_src 0 {vref}
rref vref_src vref 10
vq q 0 {vdd}
vqb qb 0 0

* the DAC holds a one (DACP low, DACN at VREF)
xdac q qb dacp dacn vref 0 binmod_dac
xlf inp inn dacp dacn outp outn 0 binmod_lf

* comparator input gates
cloadp outp 0 5f
cloadn outn 0 5f

.control
op
print v(xlf.x1p) v(xlf.x1n) v(outp) v(outn) v(dacp) v(dacn)
let x1_cm = (v(xlf.x1p) + v(xlf.x1n)) / 2
print x1_cm

noise v(outp,outn) vdiff dec 40 1 2.5k
setplot noise2
let noise_nv = inoise_total * 1e9
let noise_uv = inoise_total * 1e6
echo "noise_nv is the rms input-referred noise of the loop filter and DAC from 1 Hz to 2.5 kHz, a .noise estimate with the DAC static"
print noise_nv noise_uv

* own CPU time, for the CPU table
shell python3 $ROOT/scripts/ngspice_cpu.py
.endc

.end
