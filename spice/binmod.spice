* Binmod second-order passive continuous-time sigma-delta modulator

.subckt binmod VINP VINN CLK BS VDD VREF VSS

* clock phases
xclk CLK done cke ckl VDD VSS binmod_clkbuf

* comparator and retiming flip-flop, BS is the flip-flop's Q
xcore outp outn cke ckl oaip oain lp ln done BS qb VDD VSS binmod_core

* feedback DAC on the reference
xdac BS qb dacp dacn VREF VSS binmod_dac

* passive loop filter
xlf VINP VINN dacp dacn outp outn VSS binmod_lf

.ends binmod
