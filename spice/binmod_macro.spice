* Binmod macro: the modulator behind its input switch matrix

.subckt binmod_macro VIN0P VIN0N VIN1P VIN1N VIN2P VIN2N VIN3P VIN3N SEL0 SEL1 CHOP CLK BS VDD VREF VSS

* one channel onto the filter's inputs, straight or crossed
xmux VIN0P VIN0N VIN1P VIN1N VIN2P VIN2N VIN3P VIN3N SEL0 SEL1 CHOP inp inn VDD VSS binmod_inmux

* the modulator
xmod inp inn CLK BS VDD VREF VSS binmod

.ends binmod_macro
