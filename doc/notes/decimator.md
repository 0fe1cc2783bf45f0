# Decimator

binmod_sinc3 turns the 2 MHz bitstream into codes at 5 kHz. It is a Hogenauer
sinc3 with a decimation ratio of 400 and a differential delay of one. Three
26-bit integrators run at the modulator clock, a phase counter strobes the
combs on every 400th edge, and three combs and an output register run at the
strobe. Each code is the bitstream weighted by the sinc3 kernel, which has
3 × 400 - 2 = 1198 taps and sums to 400³ = 64,000,000, so the ones-density is
code / 64,000,000. The integrators wrap modulo 2²⁶, and the combs undo the
wrap exactly because every code fits in 26 bits.

| Port | Direction | Meaning |
|---|---|---|
| clk | in | modulator clock, 2 MHz, the same clock as the modulator's CLK |
| rst_n | in | synchronous reset, active low |
| bs | in | bitstream, sampled on the clock's rising edge |
| code[25:0] | out | last code, held until the next one |
| valid | out | high for one clock when a new code is in code |

| Register | Bits | Role |
|---|---|---|
| integrator1 to integrator3 | 26 each | integrators at 2 MHz |
| phase | 9 | counts 0 to 399, strobes the combs at 399 |
| delay1 to delay3 | 26 each | comb delays, loaded at the strobe |
| code, valid | 26, 1 | output register |
| filled | 2 | strobes seen since reset, up to 3 |

## Timing and the valid rule

We count clock edges from the first rising edge at which rst_n is sampled
high (edge 1). The bit sampled at edge e reaches integrator3 two edges later,
and the strobe loads the output register one edge after that. A code whose
valid rises at edge t therefore holds the bits of edges t - 1200 to t - 3,
the oldest with weight 1 and the middle ones with weight up to 120,000.

A code is valid only when all 1198 of those bits were sampled after reset.
The strobes fall on edges 400, 800, 1200 and so on, and the third one still
reaches back to edge 0, which lies in reset. valid therefore stays low for the
first three strobes and rises first at edge 1600, 800 µs after release, and
then at every 400th edge. For constant ones the output register holds:

| Strobe | Edge | Oldest bit in the kernel | code | valid |
|---|---|---|---|---|
| 1 | 400 | edge -800 | 10,507,399 | low |
| 2 | 800 | edge -400 | 53,172,602 | low |
| 3 | 1200 | edge 0 | 63,999,999 | low |
| 4 | 1600 | edge 400 | 64,000,000 | high |
| 5 | 2000 | edge 800 | 64,000,000 | high |

A reset in the middle of a stream starts this count again. Bits sampled while
rst_n is low never reach the integrators.

## Benches

Both benches are logic simulations of the RTL under Icarus Verilog
(iverilog -g2012), run by scripts/icarus.sh. signoff runs them as command
benches with no corners, and `make decim` runs both and fails unless each
prints a zero.

decim_bench feeds four bitstreams in turn, each from its own reset, and
checks 100 codes of each:

| Case | Bitstream |
|---|---|
| sine | the real-number model (model/binmod_model.sv, seed 1) with a 0.6 V, 437.5 Hz sine at its input |
| zeros | constant zeros |
| ones | constant ones, whose first valid code must be exactly 64,000,000 |
| random | xorshift32 from a fixed seed, ones with a probability of 0.3 |

The reference is the direct-form sinc3 FIR. The bench keeps every bit that
the decimator sampled since reset and, at each expected code, weights the
last 1198 of them (ending three edges before valid) by the kernel taken from
its closed form. Bits from before reset count as zeros. The bench checks at
start that the kernel is symmetric and sums to 64,000,000. It prints
`failures = N`, where N counts every code that differs from the reference,
every expected code whose valid pulse is missing, a wrong first code for
constant ones, and every valid pulse off the schedule above, which includes
any pulse while the kernel still reaches back past reset.

The model runs only during the sine case, which comes first, because it takes
most of the run time. Its clock is stopped afterwards and never restarted.

decim_reset drives a random bitstream and asserts reset at power-up and then
four times in the middle of the stream: before the first code (edge 1001), on
a strobe edge (edge 2400), on the edge after a valid code (edge 2001) and
between codes (edge 2524). While rst_n is low, bs is driven unknown. On every
clock from the first reset edge on, the bench counts the unknown (x or z) bits
of code and valid, and prints `unknown_outputs = N`.

## Results

Each figure below comes from a logic simulation of the RTL under Icarus
Verilog 13.0.

| Bench | Figure | Result | Run |
|---|---|---|---|
| decim_bench | failures | 0 of 400 codes | `signoff sim signoff/binmod.toml decim_bench --corner tt_1v20_27` |
| decim_reset | unknown_outputs | 0 (12 valid codes seen) | `signoff sim signoff/binmod.toml decim_reset --corner tt_1v20_27` |
| decim_bench with comb_delay_dropped | failures | 301 | the same command in a copy patched with tests/faults/comb_delay_dropped.patch |

In the sine case the codes span a density of 0.2116 to 0.7884, which is the
expected 0.5 ± 0.3 scaled by the sinc3 droop at 437.5 Hz (about 0.962). The
random case averages 0.2985 for its density of 0.3.

The first cut of binmod_sinc3 passed both benches unchanged.

## Planted fault

tests/faults/comb_delay_dropped.patch removes the third comb's delay register
and lets the third comb subtract the second comb's register instead. The
constant-ones case then gives 56,921,464 as its first valid code, and every
code of the sine, ones and random cases misses the reference, while the zeros
case still passes. The [[fault]] entry in signoff/binmod.toml holds it to
decimator_bench.

## Tool notes

Under Icarus 13.0, a variable declared with an initializer inside an
automatic function (`longint m = n;`) compiles, but vvp then crashes at
start-up with a segmentation fault. The benches declare such variables first
and assign them on the next line.
