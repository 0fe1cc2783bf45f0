# Comparator core

binmod_core holds the comparator (binmod_comp) and the retiming flip-flop
(binmod_dff). The comparator is a pair of cross-coupled OAI21 gates,
OUTP = !((INP + OUTN)·CLK) and OUTN = !((INN + OUTP)·CLK), followed by two
inverters a side and a NAND set-reset latch. While CLK is low both OAI outputs
are precharged high and the latch holds. When CLK rises both outputs fall, the
side with the lower input is pulled back up through its PMOS pair, and the
higher input wins the low output. LP goes high when INP is above INN. The
flip-flop takes LP on the rising edge of CKL, which is the falling edge of the
modulator clock, 250 ns after the decision.

## Sizes

| Device | Size (W/L, µm) | Why |
|---|---|---|
| Input PMOS M1, M7 | 6 / 0.5 | 3 µm² each for the offset budget |
| Cross-coupled PMOS M2, M8 | 3 / 0.25 | regeneration speed at ss_1v08_m40 |
| Precharge PMOS M3, M9 | 1 / 0.13 | |
| Input NMOS M4, M10 | 8 / 1, ng 2 | carries most of the input gain at typical (below) |
| Cross-coupled NMOS M5, M11 | 0.5 / 2.5 | W/L a sixtieth of M1's, 1.25 µm² |
| Evaluate NMOS M6, M12 | 2 / 0.13 | between the output and the pair (below) |
| First buffer M13/M14, M17/M18 | PMOS 0.15 / 0.4, NMOS 0.5 / 0.13 | threshold well below the level where the pair balances |
| Second buffer, NAND latch | 0.6 / 0.3, 0.3 / 0.6 | |

The flip-flop is a transmission-gate master-slave with local clock inverters
and keepers. Q and QB have their own output inverters (1.2 µm PMOS, 0.6 µm
NMOS) for the DAC pre-drivers and the BS pin. QB follows Q by one inverter
delay, far inside the DAC's 1 ns skew budget.

The core's nets carry estimated wire loads as cap_cpara (1 fF on INP and INN,
5 fF on CKE, 3 fF on CKL, 2 fF on LP and LN, 3 fF on Q and QB) and the
comparator's outp and outn carry 2 fF each. They go when the core is drawn.

## Results on the schematic

The delays and levels at the four corners are from `signoff run
signoff/binmod.toml`, and those at 1.32 V from `signoff sim
signoff/binmod.toml comp_delay --corner C --at vdd=1.32`, both on the
schematic with the configuration's final simulator options. The comparator
benches drive the core at a 0.30 V common mode through 30 kΩ a side (rz)
with 10 fF, and clock it through binmod_clkbuf from a 1 ns-edge source
through 100 Ω.

| Corner | delay_ns at ±5 mV, worst polarity | LP, LN after -5 mV (V) | LP, LN after +5 mV (V) |
|---|---|---|---|
| tt_1v20_27 | 1.936 | 0.003, 1.200 | 1.202, 0.000 |
| ss_1v08_125 | 2.590 | 0.003, 1.080 | 1.082, 0.000 |
| ss_1v08_m40 | 3.679 | 0.003, 1.080 | 1.082, 0.000 |
| ff_1v32_m40 | 1.350 | 0.003, 1.320 | 1.321, 0.000 |
| ss_1v08_m40 at VDD 1.32 V | 2.402 | 0.003, 1.320 | 1.322, 0.000 |
| tt_1v20_27 at VDD 1.32 V | 1.784 | 0.003, 1.320 | 1.321, 0.000 |

The levels are read at the flip-flop's sampling edge. The delay runs from
CLK at 50 % to the last moment that either LP or LN enters its final level
(below 10 % or above 90 % of VDD). The two polarities differ by under 20 ps.

Offset, 20 mismatch samples at tt_1v20_27 (comp_offset in `signoff run`):
sigma 2.58 mV. In the earlier run with the first buffer at 0.3/0.15 µm the
sigma was 2.61 mV, the samples ran from -4.99 to +4.21 mV, and the
hysteresis between the up and down ramps was 0.08 to 0.28 mV.

Noise, from comp_noise (`signoff sim signoff/binmod.toml comp_noise --corner C`).
The pair is held at its balance point with the clock high, and the
input-referred density is integrated up to 1/(2·t_int), where t_int is the
time from the clock edge until the OAI outputs part by VDD/2 at 5 mV. A
dynamic comparator is not linear, so these are estimates for the model, not
measurements.

| Corner | Balance point (V) | Density at 10 MHz (nV/√Hz) | t_int (ns) | noise_uv (µV rms) |
|---|---|---|---|---|
| tt_1v20_27 | 0.613 | 20.8 | 1.44 | 350 |
| ss_1v08_125 | 0.492 | 24.8 | 1.96 | 380 |
| ss_1v08_m40 | 0.550 | 49.4 | 2.72 | 644 |
| ff_1v32_m40 | 0.712 | 16.4 | 1.00 | 331 |

At ss_1v08_m40 the estimate is 1.6 times the 0.4 mV a decision of the noise budget,
because the input devices are weakest there. The model's SNDR row will carry
it at that corner.

## How the comparator works at 0.30 V

The architecture (section Comparator) expects the input PMOS to decide and the input NMOS to stay off.
At 0.30 V and 1.2 V the input PMOS has 0.9 V of gate drive, and at the
moment of decision it sits in deep triode under the cross-coupled PMOS, so it
passes little of the input. We measured the gain of each device by putting a
10 mV source in series with its gate on one side and finding the threshold
again with a ramp (hand ngspice runs of the first-cut schematic netlist with a
0.5/0.5 µm input NMOS, tt_1v20_27): the input
PMOS moved the threshold by 1 mV, the input NMOS by 9 mV, the cross-coupled
NMOS by 6 mV and the cross-coupled PMOS by more than 20 mV. The input NMOS is
in subthreshold at 0.30 V, where its gm/I is high, and it pulls the higher
input's output down, which is the same direction as the PMOS. So it was made
wide for gain and long for matching. Both input devices work together, and at
ss_1v08_m40, where the NMOS is weakest, the delay is still 3.7 ns (signoff
run above).

## Design failures met

Every figure here is from the schematic. Those marked hand runs come from
ngspice runs of the same netlists in a scratch folder, which were not kept;
the others are from `signoff sim` runs of the benches at the time.

- The first cut put the NAND latch straight on the OAI outputs. A slow ramp
  (±30 mV over 80 cycles, ss_1v08_m40, hand run) toggled on every cycle: the
  latch's PMOS on the side that held a one presents its channel to the OAI
  output, so the two outputs are loaded differently in the two latch states
  and the pair decides against the last bit by more than 30 mV. Putting the
  NAND's input NMOS at the bottom of each stack did not remove it. Two
  inverters a side now isolate the latch, and the ramp shows ±0.9 mV of
  hysteresis (hand run); comp_offset reads 0.08 to 0.28 mV.
- With a symmetric first buffer (0.3 µm PMOS, 0.15 µm NMOS) the buffer's
  threshold sat near the 0.55 to 0.75 V where the OAI pair balances, so both
  buffers switched part way during the decision, and a modulator transient
  stopped there (timestep too small). The first buffer now has a weak, long
  PMOS and a strong NMOS and stays low until the pair has decided. It costs
  0.4 to 0.5 ns of delay (3.23 to 3.68 ns at ss_1v08_m40, signoff sim runs
  before and after the change).
- With a 0.5/0.5 µm input NMOS the offset sigma was 27 mV (8 seeds, hand
  runs), because the input PMOS in triode carries little gain (above).
  Lengthening the input PMOS to 1.5/2 µm gave 18 mV and cost 0.7 ns at
  ss_1v08_m40. An 8/1 µm input NMOS gave 4.8 to 5.4 mV (8 seeds, hand runs),
  and it was kept.
- With the evaluate NMOS at the bottom of each stack, the node between it and
  the pair is reset during the low phase only through the long cross-coupled
  NMOS, in subthreshold, so it never settles. At ss_1v08_m40 and 1.32 V it
  kept 9 mV between sp and sn from the last decision, and comp_delay decided
  -5 mV after +50 mV the wrong way (measures found no crossing). At 1.08 V
  the same circuit gave 5.04 ns (comp_delay). The evaluate NMOS now sits between the output
  and the pair, whose node the cross-coupled NMOS holds at VSS through the
  whole reset phase whatever the input. This is still the OAI21 function. The
  delay at ss_1v08_m40 fell to 3.23 ns (comp_delay) and the offset sigma to
  2.6 mV (comp_offset, 20 seeds).
- The operating point leaves the NAND latch balanced at about 0.55 V, and it
  falls either way in the first low phase. One offset sample took that fall
  for its threshold crossing. comp_offset now looks for crossings after 1 µs.
- Scratch sweeps first ran eight ngspice processes with the default thread
  count and took 11 minutes each instead of 8 s. Every run here sets
  num_threads to 1.
