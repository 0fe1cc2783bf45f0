# Comparator core

binmod_core holds the comparator (binmod_comp) and the retiming flip-flop
(binmod_dff). The comparator is a pair of cross-coupled OAI21 gates,
OAIP = !((INP + OAIN)·CLK) and OAIN = !((INN + OAIP)·CLK), followed by two
inverters a side and a NAND set-reset latch. The comparator's clock is CKE, a
short evaluate pulse that binmod_clkbuf makes on every rise of the modulator
clock. While CKE is low both OAI outputs are precharged high and the latch
holds. When CKE rises both outputs fall, the side with the lower input is
pulled back up through its PMOS pair, and the higher input wins the low
output. LP goes high when INP is above INN. When the pulse ends the OAI pair
precharges again, both latch inputs go high, and the latch keeps the decision
until the next pulse. The flip-flop takes LP on the rising edge of CKL, which
is the falling edge of the modulator clock, 250 ns after the decision.

| Port | binmod_core | binmod_comp |
|---|---|---|
| INP, INN | comparator inputs, from the loop filter's x2 nodes | same |
| CKE | evaluate pulse from binmod_clkbuf | CLK |
| CKL | flip-flop clock from binmod_clkbuf | |
| OAIP, OAIN | OAI outputs, for the noise and model benches | same |
| LP, LN | latch outputs | same |
| DONE | decision taken, to binmod_clkbuf | same |
| Q, QB | flip-flop outputs, to the DAC and BS | |
| VDD, VSS | supplies | same |

The OAI outputs are ports so that every bench probes them by the same name on
the schematic and on the extracted core. The core carries no estimated wire
loads, because its layout is extracted.

## Sizes

The comparator is sized for noise. Every width of the OAI pair (M1 to M12),
its buffers (M13 to M20) and the NAND latch (M21 to M28) is 18 times the
first cut's, with the lengths unchanged, so every ratio and the delay stay
close to the first cut's. The flip-flop is not scaled with them, but its
clock inverters, master output inverter and slave gate are four times the
first cut, because they drive wire across the whole drawn core (layout
notes). Fingers are 2.7 to 4.8 µm wide on a 10 nm grid, which the kit's device generators need, and the
input pairs have an even finger count so that the layout can split each
device into two halves for its common-centroid pattern.

| Device | W / L (µm), fingers | Why |
|---|---|---|
| Input PMOS M1, M7 | 108 / 0.5, ng 24 | offset budget |
| Cross-coupled PMOS M2, M8 | 54 / 0.25, ng 12 | regeneration speed at ss_1v08_m40 |
| Precharge PMOS M3, M9 | 18 / 0.13, ng 4 | |
| Input NMOS M4, M10 | 144 / 1, ng 30 | carries most of the input gain at 0.30 V (below) |
| Cross-coupled NMOS M5, M11 | 9 / 2.5, ng 2 | W/L a sixtieth of M1's |
| Evaluate NMOS M6, M12 | 36 / 0.13, ng 8 | between the output and the pair (below) |
| First buffer PMOS M13, M17 | 2.7 / 0.4 | threshold well below the level where the pair balances |
| First buffer NMOS M14, M18 | 9 / 0.13, ng 2 | |
| Second buffer M15/M16, M19/M20 | PMOS 10.8 / 0.13 ng 3, NMOS 5.4 / 0.13 ng 2 | |
| NAND latch PMOS M21, M22, M25, M26 | 5.4 / 0.13, ng 2 | |
| NAND latch NMOS M23, M24, M27, M28 | 10.8 / 0.13, ng 3 | |

The scale factor came from comp_noise at ss_1v08_m40, the worst corner
(`signoff sim signoff/binmod.toml comp_noise --corner ss_1v08_m40`,
schematic, core without wire loads):

| Scale | noise_uv at ss_1v08_m40 (µV rms) | t_int (ns) |
|---|---|---|
| 1 | 687 | 2.34 |
| 14 | 213 | 1.86 |
| 16 | 200.0 | 1.85 |
| 17 | 189 | 1.83 |
| 18 | 175 | 1.79 |
| 22 | 165 | 1.80 |
| 26 | 145 | 1.77 |

The noise falls more slowly than the square root of the scale, because the
fixed wiring and the source resistance weigh less on the wider devices, so
the pair regenerates faster and the noise band 1/(2·t_int) widens. The rows
for 22 and 26 come from the comp_noise deck run by the model bench at that
scale (`signoff sim signoff/binmod.toml model --corner ss_1v08_m40
--schematic`), and at 26 also from comp_noise alone, which gave the same
145.3 µV.

Scale 18 stays. With the four-seed model bench it gives 73.1 dB at
ss_1v08_m40 on the schematic and 72.4 dB on the extracted core, and both
larger scales were tried for the 72.5 dB target (model notes, "The SNDR
stretch row"). They gain on the schematic (73.9 dB at 22, 74.4 dB at 26) but
lose on the extracted core (72.0 and 70.8 dB), because the longer row adds
wiring to the flip-flop's clock phases and the clock-to-DAC delay of a one
and a zero drift apart (model notes, "Failures met"). At 26 the drawn core
is 3908 µm², the delay at ss_1v08_m40 2.83 ns on the schematic, and the kick
left at the next decision 30.7 µV at ss_1v08_125.

The flip-flop is a transmission-gate master-slave with local clock inverters
and keepers. Q and QB have their own output inverters (1.2 µm PMOS, 0.6 µm
NMOS) for the DAC pre-drivers and the BS pin. QB follows Q by one inverter
delay, far inside the DAC's 1 ns skew budget.

## Evaluate pulse

The losing OAI output is held high by its PMOS pair against its own input
NMOS, which conducts in subthreshold at 0.30 V. With CKE following the clock,
that current flowed through the whole 250 ns high phase and took 6.7 of the
first cut's 8.4 µW, and at eighteen times the widths it would scale to about
120 µW. So CKE is a short pulse that starts on the CLK rise and ends as soon
as the latch holds the decision, with a delay line as the time-out.

### DONE

DONE rises once exactly one set input is low and the latch already holds
that side's decision:

DONE = !setn·resetn·!LN + !resetn·setn·!LP

Both set inputs can fall for a moment while the two OAI outputs drop together
at the start of evaluation, so the NAND of the set inputs would end the pulse
before the pair has decided. The term !LN (or !LP) makes DONE wait for the
latch, and the first buffers' outputs stand in for resetn and setn, which
are their inverses. DONE never comes from OAIP or OAIN, because the pair
must see the same load in both latch states. The whole function is one
OAI333 gate in binmod_comp, M29 to M40, with small devices that load the
buffers and the latch by about a tenth of what they already drive.

| Device | Gate | Drain / source | W / L (µm) |
|---|---|---|---|
| M29 PMOS | outn_b | set_stack1 / VDD | 1.5 / 0.13 |
| M30 PMOS | setn | set_stack2 / set_stack1 | 1.5 / 0.13 |
| M31 PMOS | LN | DONE / set_stack2 | 1.5 / 0.13 |
| M32 PMOS | outp_b | reset_stack1 / VDD | 1.5 / 0.13 |
| M33 PMOS | resetn | reset_stack2 / reset_stack1 | 1.5 / 0.13 |
| M34 PMOS | LP | DONE / reset_stack2 | 1.5 / 0.13 |
| M35, M36, M37 NMOS | setn, outn_b, LN | DONE / done_low | 0.5 / 0.13 each |
| M38, M39, M40 NMOS | resetn, outp_b, LP | done_low / VSS | 0.5 / 0.13 each |

Every device has one finger and its body on VDD or VSS. The latch output
sits next to DONE in each PMOS stack, because it is the last input to change
when the decision flips the latch.

### Clock buffer

binmod_clkbuf makes CKE = CLK AND NOT(CLK delayed) AND armed:

- M1/M2 buffer the clock pin into clkb, and M3/M4 make clkd, a buffered CLK.
- M7 (0.3 / 6 µm PMOS) charges the node dly and the MOS capacitor M9
  (2 / 2 µm) slowly after CLK rises, and M8 discharges it fast after CLK falls,
  so the delay line is ready long before the next rise. M10/M11 square up the
  slow edge into dlyb. This is the time-out.
- The arming latch is two NOR2 gates. armed = NOR(DONE, disarmed) (M20 to
  M23) and disarmed = NOR(clkb, armed) (M24 to M27). CLK low sets armed, and
  DONE clears it through M22, a 2 µm NMOS, which is the path that ends the
  pulse. When CKE falls the OAI outputs precharge, setn and resetn go high and
  DONE falls, but armed stays low until CLK is low again, so there is exactly
  one pulse a cycle. CLK is low at power-up, which arms the latch.
- The NAND3 of clkd, dlyb and armed (M12 to M15 with M18 and M19) drives
  M16/M17 (16 µm PMOS, 8 µm NMOS), sized for the 108 µm of precharge PMOS and
  evaluate NMOS gate on CKE. clkd is on top of the NMOS stack, since it is
  the input that raises CKE.
- CKL comes from clkd through M5/M6, so it still rises at the clock's fall
  and does not depend on CKE.

| Device | Gate | Drain / source | W / L (µm) |
|---|---|---|---|
| M18 PMOS | armed | ckeb / VDD | 3 / 0.13 |
| M19 NMOS | armed | nand_low / VSS | 6 / 0.13, ng 2 |
| M15 NMOS (source moved) | dlyb | nand_mid / nand_low | 6 / 0.13, ng 2 |
| M20 PMOS | DONE | armed_pullup / VDD | 1 / 0.13 |
| M21 PMOS | disarmed | armed / armed_pullup | 1 / 0.13 |
| M22 NMOS | DONE | armed / VSS | 2 / 0.13 |
| M23 NMOS | disarmed | armed / VSS | 0.5 / 0.13 |
| M24 PMOS | clkb | disarmed_pullup / VDD | 1 / 0.13 |
| M25 PMOS | armed | disarmed / disarmed_pullup | 1 / 0.13 |
| M26 NMOS | clkb | disarmed / VSS | 0.5 / 0.13 |
| M27 NMOS | armed | disarmed / VSS | 0.5 / 0.13 |

The delay line is made of long devices so that the time-out tracks the
comparator over the process corners. It is longest at ss_1v08_125 and
shortest at ff_1v32_m40.

### Figures

Every figure here is from the schematic of every block, with no wire loads
on the core. comp_delay now also fails unless CKE falls after LP and LN have
reached their final levels in both 5 mV decisions, and it prints that
margin (cke_after_minus5_ns, cke_after_plus5_ns). A hand run of its deck at
tt_1v20_27 with DONE replaced by a pulse that ends CKE 0.1 ns early printed
the failure and no delay_ns. The ff_hot column is ff transistors at 125 C
and 1.08 V, with the fast corner's passives.

| Figure | tt_1v20_27 | ss_1v08_125 | ss_1v08_m40 | ff_1v32_m40 | ff_hot |
|---|---|---|---|---|---|
| Delay at ±5 mV, worst polarity (ns) | 1.765 | 2.202 | 2.947 | 1.296 | 1.455 |
| CKE fall after the final level, worse polarity (ns) | 0.277 | 0.432 | 0.437 | 0.183 | 0.271 |

These come from `signoff sim signoff/binmod.toml comp_delay --corner C
--schematic --out build/signoff/comp_delay.C`, which runs the ff_hot point
with each corner (`--at temp=125,vdd=1.08` through the comparator_delay_ff_hot
row). The delay line's pulse adds one NMOS to the NAND stack and DONE adds
load, so the delays are 0.03 to 0.08 ns longer than with the fixed pulse.

comp_pulse (benches/comp_pulse.sp, `signoff sim signoff/binmod.toml
comp_pulse --corner C --schematic`) runs six decisions: -50 mV, a balanced
one, +50, -5, -50 and +5 mV. It takes each first buffer's threshold from a
DC sweep of a second binmod_core on its own supply whose OAIP and OAIN ports
are forced by one source, so the buffers have the netlist's own sizes and
loads. The threshold is the input at which the buffer's output crosses its
input. The lowest losing OAI output while CKE is high is compared with it.
The same second core loads a second clock buffer whose DONE is tied low,
which gives the delay line's own pulse. The balanced decision's input is the
comparator's threshold after a -50 mV decision, found in the deck by twelve
short runs of successive approximation over ±3 mV.

At ss_1v08_m40 (`signoff sim signoff/binmod.toml comp_pulse --corner
ss_1v08_m40 --schematic --out build/signoff/comp_pulse.ss_1v08_m40`):

| Figure | comp_pulse figure | ss_1v08_m40 |
|---|---|---|
| First buffer threshold, P and N side (V) | buffer_threshold_p_v, buffer_threshold_n_v | 0.493, 0.493 |
| Lowest losing OAI output in the common-mode fall, 5 mV decisions (V) | oaip_dip_v, oain_dip_v | 0.542, 0.542 |
| Margin of the dip over the threshold (mV) | dip_margin_mv | 48.8 |
| DONE rise to CKE fall, worst decision (ps) | done_to_cke_ps | 362 |
| CKE pulse, worst decision (ns) | cke_pulse_ns | 2.81 |
| Decision at 5 mV, CKE rise to the final level (ns) | decision_ns | 2.35 |
| Delay line's own pulse, DONE never arriving (ns) | timeout_pulse_ns | 17.0 |
| Time-out over the decision (ns, ratio) | timeout_margin_ns, timeout_ratio | 14.6, 7.2 |
| Comparator threshold after a -50 mV decision (mV) | balance_mv | 0.0007 |
| Balanced decision, CKE rise to DONE and pulse (ns) | balance_done_ns, balance_pulse_ns | 5.37, 5.73 |

The balanced decision took 5.4 ns, twice a 5 mV decision, and DONE ended it
(balance_on_timeout = 0) with LP at 1.080 V and LN at 66 µV at its sampling
edge. A noiseless simulation at the input found to 1.5 µV still resolves
within a few regeneration time constants, so this deck does not reach the
time-out with a balanced input. The time-out itself is the delay line's
pulse above, 7.2 times the decision. The deck fails (prints none of its
summary figures) when a decided output is not valid at its sampling edge,
when DONE does not rise inside a decided pulse, when the balanced decision
leaves LP and LN invalid, or when a cycle has no CKE pulse or two.

At tt_1v20_27 the losing output fell to 0.594 V against a threshold of
0.465 V (a margin of 129 mV), DONE to CKE fall was 234 ps and the pulse
1.66 ns, from a shortened hand run of the same deck (three search steps)
before its final fix. comp_pulse has not yet run through signoff at the
other corners.

comp_kickback with the self-timed pulse (`signoff sim signoff/binmod.toml
comp_kickback --corner C --schematic --out build/signoff/comp_kickback.C`):

| Figure | tt_1v20_27 | ss_1v08_125 | ss_1v08_m40 | ff_1v32_m40 |
|---|---|---|---|---|
| Peak differential kick at the inputs (mV) | 35.8 | 32.9 | 35.3 | 39.5 |
| Peak common-mode kick (mV) | 35.6 | 40.0 | 23.5 | 36.3 |
| Kick left at the next decision (µV) | 0.43 | 0.14 | 0.07 | 1.08 |

The precharge now follows the decision within a nanosecond, so its kick
adds to the decision's and the differential peak is 0.3 to 7.8 mV higher
than with the fixed pulse. What is left at the next decision is smaller at
two corners, larger at the other two, and at most 1.1 µV.

### On the extracted core

With the core drawn and extracted (layout notes), comp_pulse at every corner
and at ff transistors, 125 C and 1.08 V (`signoff sim signoff/binmod.toml
comp_pulse --corner C --out build/signoff/pulse.C`, the last with `--corner
ff_1v32_m40 --at temp=125 --at vdd=1.08`, at commit e0d446d, with the clock
buffer still a schematic) gives:

| Figure | tt_1v20_27 | ss_1v08_125 | ss_1v08_m40 | ff_1v32_m40 | ff, 125 C, 1.08 V |
|---|---|---|---|---|---|
| First buffer threshold (V) | 0.465 | 0.424 | 0.493 | 0.495 | 0.364 |
| Lowest losing OAI output in the common-mode fall (V) | 0.582 | 0.458 | 0.533 | 0.680 | 0.392 |
| Margin of the dip over the threshold (mV) | 116 | 34 | 41 | 185 | 28 |
| Decision at 5 mV, CKE rise to the final level (ns) | 1.88 | 2.42 | 3.21 | 1.33 | 1.52 |
| DONE rise to CKE fall (ps) | 341 | 548 | 659 | 213 | 297 |
| CKE pulse (ns) | 2.99 | 4.18 | 5.09 | 2.02 | 2.52 |
| Delay line's own pulse (ns) | 15.9 | 25.5 | 17.0 | 11.4 | 22.2 |
| Time-out over the decision (ns, ratio) | 14.0, 8.5 | 23.1, 10.5 | 13.8, 5.3 | 10.1, 8.6 | 20.7, 14.6 |
| Balanced decision, CKE pulse (ns) | 5.40 | 7.68 | 8.20 | 3.80 | 5.73 |

The thinnest margin of the dip is 28 mV at ff transistors, 125 C and 1.08 V,
where the first buffer's threshold is lowest, and 34 mV at ss_1v08_125. Even
a first buffer that tripped there could not end the pulse, because DONE also
waits for the other set input to stay high and for the latch.

With the clock buffer drawn, signoff/binmod.toml simulates it extracted too.
comp_pulse on the extracted core and clock buffer (`signoff sim
signoff/binmod.toml comp_pulse --corner C --out build/signoff/pulse_C`, at
commit c6eba85) gives:

| Figure | tt_1v20_27 | ss_1v08_125 | ss_1v08_m40 | ff_1v32_m40 |
|---|---|---|---|---|
| First buffer threshold (V) | 0.465 | 0.424 | 0.493 | 0.495 |
| Lowest losing OAI output in the common-mode fall (V) | 0.582 | 0.458 | 0.533 | 0.680 |
| Margin of the dip over the threshold (mV) | 116 | 34 | 41 | 184 |
| Decision at 5 mV, CKE rise to the final level (ns) | 1.88 | 2.42 | 3.21 | 1.33 |
| DONE rise to CKE fall (ps) | 413 | 674 | 787 | 255 |
| CKE pulse (ns) | 3.09 | 4.35 | 5.26 | 2.07 |
| Delay line's own pulse (ns) | 20.2 | 33.0 | 23.0 | 14.1 |
| Time-out over the decision (ns, ratio) | 18.3, 10.7 | 30.6, 13.6 | 19.8, 7.2 | 12.8, 10.6 |
| Balanced decision, CKE rise to DONE and pulse (ns) | 5.09, 5.50 | 7.57, 8.23 | 8.00, 8.77 | 3.49, 3.74 |

The decision and the dip belong to the core and hardly move. The clock
buffer's wiring makes the delay line's pulse 24 to 35 % longer, DONE to CKE
fall 42 to 128 ps slower and the CKE pulse up to 0.17 ns longer.

The balanced decision still ends on DONE at every corner, in 3.7 to 8.8 ns
on the extracted core and clock buffer, with LP and LN valid at the sampling
edge. A balanced decision that only the delay line ends could not be made in
a noiseless simulation: at the threshold found to 1.5 µV the pair still
resolves within a few regeneration time constants, and a decision as long as
the schematic clock buffer's 17 ns time-out at ss_1v08_m40 would need the
input within about 1e-20 V of the threshold. The extracted time-out there is
longer still. It stands on the pending list. The delay line's own pulse is
7.2 to 13.6 times the decision on the extracted core and clock buffer.

comp_kickback on the extracted core (`signoff sim signoff/binmod.toml
comp_kickback --corner C --out build/signoff/kick.C`, commit e0d446d):

| Figure | tt_1v20_27 | ss_1v08_125 | ss_1v08_m40 | ff_1v32_m40 |
|---|---|---|---|---|
| Peak differential kick at the inputs (mV) | 53.4 | 47.7 | 49.8 | 57.7 |
| Peak common-mode kick (mV) | 40.9 | 43.3 | 28.2 | 42.2 |
| Kick left at the next decision (µV) | 0.32 | 0.18 | 0.06 | 1.00 |

### Both inputs on one node

To see whether only the time-out can end a decision, we tied both inputs of
binmod_comp to one node at 0.30 V through 30 kΩ, with no mismatch and equal
loads on LP and LN, and drove it from binmod_clkbuf. The comparator is used
without the flip-flop, which loads LP alone, so nothing but the simulator's
own rounding and the latch's last state tells the two halves apart. A second
clock buffer with DONE low and its own comparator gives the time-out beside
it. The deck is studies/balanced_timeout.sp, run on the schematic with
`signoff sim studies/binmod_balanced.toml balanced_timeout --corner C
--schematic --out build/signoff/balanced.C` at commit 46063f5.

| Corner | CKE rise to DONE (ns) | CKE pulse (ns) | Time-out (ns) |
|---|---|---|---|
| tt_1v20_27 | 5.21 to 5.25 | 5.45 to 5.48 | 15.9 |
| ss_1v08_125 | 7.10 to 7.66 | 7.46 to 8.02 | 25.5 |
| ss_1v08_m40 | 7.30 to 7.68 | 7.66 to 8.04 | 17.0 |
| ff_1v32_m40 | 2.83 to 3.60 | 2.99 to 3.75 | 11.4 |

DONE ended every one of the three decisions at every corner, and LP and LN
were valid and complementary at each sampling edge. The decisions alternate
at three corners, which suggests that the latch's last state tips the next
decision, and at ss_1v08_m40 all three went to LN. Even an exactly balanced
input therefore resolves in 2.8 to 7.7 ns here, no longer than the decision at
the threshold found by comp_pulse, and a noiseless simulation still cannot
show a decision that only the time-out ends. The pending row stays as it is.

Note that the clock buffer is now extracted in every bench of
signoff/binmod.toml, and its time-out there is 24 to 35 % longer than the
schematic figures above (comp_pulse on the extracted core and clock buffer,
above).

### Power

`signoff sim signoff/binmod.toml power_split --corner tt_1v20_27
--schematic` runs benches/power_split.sp, the modulator at 0 V over the
same 256-cycle window as the power bench, with the four leaves instantiated
directly and a supply source for each. The loop filter has no supply, so
its share is in the DAC's VREF and in the input sources.

| Consumer | Fixed pulse | Self-timed pulse |
|---|---|---|
| Core, VDD (µW) | 15.8 | 5.47 |
| Clock buffer, VDD (µW) | 1.3 | 1.29 |
| DAC on VREF (µW) | 1.25 | 1.25 |
| Sum of the supplies (µW) | 18.3 | 8.01 |
| Input sources into the loop filter (µW), not in the power row | | 0.60 |

On the extracted core (`signoff sim signoff/binmod.toml power_split --corner
tt_1v20_27`, commit e0d446d) the core takes 8.63 µW, the clock buffer 1.38 µW
and VREF 1.23 µW, 11.24 µW in all, and the power bench gives 11.24 µW
(10.00 µW from VDD), against 21.2 µW with the fixed pulse. The core's wiring
adds 3.2 µW to its schematic figure. The power target was 17 µW extracted.

The power bench itself (`signoff sim signoff/binmod.toml power --corner
tt_1v20_27 --schematic`) gave 8.00 µW, 6.76 µW from VDD and 1.25 µW from
VREF, against 18.3 µW with the fixed pulse. The core's mean current is now
4.6 µA, below the 5.8 µA that an ideal 4 ns pulse gave, so the losing
side's current after the decision is all but gone.

## Results on the schematic

The figures in this section were taken with the fixed evaluate pulse, before
DONE; the self-timed pulse's own figures are under Evaluate pulse above.
Each figure comes from `signoff sim signoff/binmod.toml BENCH --corner C` on
the schematic of every block, with no wire loads on the core. The comparator
benches drive the core at a 0.30 V common mode, comp_delay and comp_offset
through 30 kΩ a side with 10 fF, comp_noise and comp_kickback through r2 and
rz of binmod_lf as rppd devices. Every bench but comp_noise clocks the core
through binmod_clkbuf from a 1 ns-edge source through 100 Ω.

| Figure | Bench | tt_1v20_27 | ss_1v08_125 | ss_1v08_m40 | ff_1v32_m40 |
|---|---|---|---|---|---|
| Delay at ±5 mV, worst polarity (ns) | comp_delay, delay_ns | 1.71 | 2.12 | 2.87 | 1.26 |
| Input seen at the -5 mV decision (mV) | comp_delay, vin_minus5_mv | -4.98 | -4.98 | -5.00 | -4.97 |
| Noise, .noise estimate with the source term (µV rms) | comp_noise, noise_uv | 110 | 118 | 175 | 97 |
| Evaluate pulse at VDD/2 (ns) | dac_clk, cke_pulse_ns | 15.9 | 25.5 | 17.0 | 11.4 |
| CLK to CKE rise (ps) | dac_clk, cke_delay_ps | 376 | 516 | 565 | 282 |
| Offset sigma, 20 seeds (mV) | comp_offset --samples 20 | 0.67 | not run | 1.26 | 0.72 |
| Peak differential kick at the inputs (mV) | comp_kickback, kickback_mv | 33.0 | 32.6 | 27.5 | 35.4 |
| Peak common-mode kick (mV) | comp_kickback, kickback_cm_mv | 35.7 | 40.1 | 23.5 | 36.3 |
| Kick left at the next decision (µV) | comp_kickback, kickback_residual_uv | 0.59 | 3.55 | 0.02 | 0.54 |
| Power from VDD and VREF, whole modulator (µW) | power, power_uw | 18.2 | | | |

The delay runs from CLK at 50 % to the last moment that either LP or LN
enters its final level (below 10 % or above 90 % of VDD), and it includes the
clock buffer's delay to CKE. At VDD = 1.32 V (`signoff sim
signoff/binmod.toml comp_delay --corner C --at vdd=1.32`, schematic) it is
1.58 ns at tt_1v20_27 and 2.00 ns at ss_1v08_m40, and every decision was
valid.

The offset samples at tt_1v20_27 ran from -1.79 to +0.91 mV with a mean of
-0.16 mV, and the hysteresis between the up and down ramps was 0.08 to
0.28 mV. The sigma is about the first cut's 2.58 mV over the square root of
18. It is largest at ss_1v08_m40, where the input NMOS carries the least
gain. The offset figures in the table come from runs with a 2 ns step limit
and the earlier ramps of comp_offset (±150 mV coarse in 3 mV steps, ±6 mV
fine in 0.2 mV steps). The bench has since moved to a successive
approximation search (offset search, below), and the offset row in `signoff
run` uses it on the extracted core.

The kick is large while the pair regenerates, but it settles through the
source resistance long before the next decision. What is left there changes
sign with the last decision, so it acts on the loop like a decision-dependent
offset of at most 3.6 µV. In the modulator the kick charge lands on c2 rather
than on an ideal source, and the density rows hold that effect. The noise
estimate is explained below.

The modulator still works with the scaled core and the pulse: the density
deck at tt_1v20_27 (`signoff sim signoff/binmod.toml density --corner
tt_1v20_27`, schematic) gave ones-densities of 0.30105, 0.50006 and 0.69889
at -400, 0 and +400 mV, an error of 0.111 % FS. Its three transients took
9 min 1 s of user time on one thread, about 180 s each, against 127 s for the
first cut. Other simulations were running on the machine at the time.

## Results on the extracted core

binmod_core is drawn (layout notes), and with its layout key every bench of
signoff/binmod.toml simulates its extraction, capacitance only. The delay and
offset come from `signoff run signoff/binmod.toml` in CI's script (.ci/run in
a fresh clone), the noise from `signoff sim signoff/binmod.toml comp_noise
--corner C`, and the power from `signoff sim signoff/binmod.toml power
--corner tt_1v20_27`, all on the extracted core.

| Figure | tt_1v20_27 | ss_1v08_125 | ss_1v08_m40 | ff_1v32_m40 |
|---|---|---|---|---|
| Delay at ±5 mV, worst polarity (ns) | 2.09 | 2.68 | 3.52 | 1.50 |
| Noise, .noise estimate with the source term (µV rms) | 105 | 114 | 167 | 95 |
| Offset sigma, 20 seeds (mV) | 0.76 | | | |
| Power from VDD and VREF, whole modulator (µW) | 21.2 | | | |

The offset samples ran from -0.78 to +1.70 mV with a mean of +0.30 mV. The
wiring (746 fF in all, signoff's binmod_core.wiring_fF) adds 0.24 to 0.65 ns
of delay and 3.0 µW of power against the schematic.

## Offset search

comp_offset finds the comparator's threshold by successive approximation,
in a loop of short transients that the deck's .control block runs one after
another. alterparam and reset keep the sample's mismatch from one trial to
the next. The core is driven through 30 kΩ a side at 0.30 V, as in the other
comparator benches, and the search runs on whole codes of 2 · 300 mV / 2^14
= 37 µV, because ngspice's shell variables hold only six digits.

1. Eleven coarse trials narrow ±300 mV to a 0.29 mV bracket (8 codes).
   Each one is a 125 ns transient with the input at the trial level from the
   operating point on, and it reads the first decision at 100 ns. The latch
   state before that decision is not known, so a coarse decision can be
   wrong by half the hysteresis, which is below 40 µV on the drawn core and
   far below the 0.4 mV guard.
2. Two fine searches then start from the coarse bracket widened by the guard
   on each side, 30 codes, so each takes five trials. In the rising search every trial follows a low decision,
   and in the falling search a high one: the input starts 30 mV below (or
   above) the bracket, the comparator decides at 100 ns, and the input then
   steps to the trial level at 120 ns and settles for about ten time
   constants before the trial decision at 600 ns. offset_mv is the mean of
   the two thresholds and hysteresis_mv their difference.

A fine search that never changes its decision has found its threshold
outside the window. It is then run again from the window's edge to the end
of the range, and the log says so. A threshold beyond ±300 mV gives the
bound as offset_mv with an echo, as the ramps did. A start decision that
goes the wrong way is counted and echoed. Each threshold ends in a bracket
of 37 µV, so it is known to ±18 µV, and no measure is expected to fail, so
the bench has no may_fail.

| Parameter | Default | Meaning |
|---|---|---|
| search_range | 0.3 V | half the input range searched |
| search_bits | 14 | codes over the range, 2^14 |
| coarse_bits | 11 | coarse trials, shared by both thresholds |
| guard | 0.4 mV | widening of the coarse bracket on each side |

Note that ngspice fixes the count of a repeat loop when it reads the loop
around it, so a count set inside a foreach is lost. The fine passes allow
the full 14 trials and skip them once the bracket is one code wide.

### Fewer trials

The search first ran with 7 coarse trials and a 10 mV guard, which left a
fine window of 676 codes and ten fine trials a side. Each fine trial costs
about 1.7 s of CPU and each coarse trial about 1.0 s, because every trial
pays for its own operating point and the fine trial takes two decisions. On
the drawn core the hysteresis stays below 40 µV, so the coarse bracket can
be trusted to a far smaller guard. With 11 coarse trials and a 0.4 mV guard
the window is 30 codes and five fine trials a side are enough. The
resolution is unchanged (14 bits, 37 µV), and a threshold found outside the
window still sends the search to the range's end.

Both decks were run on the same 20 seeds on the extracted core (`signoff
sim signoff/binmod.toml comp_offset --corner tt_1v20_27 --samples 20 -j 2`,
first with the old deck into build/signoff/offset_old, then with the new one
into build/signoff/offset_new). Every seed gave exactly the same offset and
the same hysteresis, and no search left its window. Offsets in mV:

| Seed | 7 coarse, 10 mV guard | 11 coarse, 0.4 mV guard | Hysteresis (both) |
|---|---|---|---|
| 1 | +0.0549 | +0.0549 | 0 |
| 2 | +1.8127 | +1.8127 | 0 |
| 3 | -0.1648 | -0.1648 | 0 |
| 4 | +1.4648 | +1.4648 | 0.037 |
| 5 | +0.1831 | +0.1831 | 0.037 |
| 6 | -0.3113 | -0.3113 | 0 |
| 7 | +1.5564 | +1.5564 | 0 |
| 8 | +1.1353 | +1.1353 | 0.037 |
| 9 | -0.5859 | -0.5859 | 0.037 |
| 10 | -1.7578 | -1.7578 | 0.037 |
| 11 | +0.1831 | +0.1831 | 0.037 |
| 12 | -0.8423 | -0.8423 | 0.037 |
| 13 | +1.2268 | +1.2268 | 0 |
| 14 | 0.0000 | 0.0000 | 0.037 |
| 15 | +0.3845 | +0.3845 | 0 |
| 16 | +0.3662 | +0.3662 | 0.037 |
| 17 | +1.8494 | +1.8494 | 0 |
| 18 | -1.4282 | -1.4282 | 0.037 |
| 19 | -0.0732 | -0.0732 | 0.037 |
| 20 | +0.4211 | +0.4211 | 0 |
| Sigma | 1.011 | 1.011 | |

| Deck | ngspice CPU a sample (s) | cpu_table, 20 samples (min) | GNU time, whole command | Wall time |
|---|---|---|---|---|
| 7 coarse, 10 mV guard | 37.7 to 47.1, mean 41.4 | 13.80 | 834.8 s | 7 min 05 s |
| 11 coarse, 0.4 mV guard | 26.2 to 29.5, mean 28.1 | 9.37 | 568.1 s | 4 min 47 s |

The new deck saves a third of the search's CPU, about 4.4 min over the 20
samples of a CI run. Both runs shared the machine with other work, and the
30 s a sample recorded below was measured on the core before the self-timed
pulse. The density bench at tt_1v20_27 (modulator notes) fitted its model with the new
deck, 0.128 mV without mismatch in 28.6 s.

### Search against ramps

The ramps (the bench before this change, ±300 mV at 12 mV a decision, then
18 mV up and down at 0.5 mV a decision, 62 µs of transient) and the search
were run on the same 20 seeds at tt_1v20_27, on the core as it was before
the self-timed pulse (commit 52e16d4's cells), one sample at a time, on the
extracted core (`signoff sim signoff/binmod.toml comp_offset
--corner tt_1v20_27 --samples 20 -j 1`, and the ramp deck under another
bench name in a scratch copy of the configuration) and on the schematic
(the same with `--schematic`). Offsets in mV:

| Seed | Ramps, extracted | Search, extracted | Ramps, schematic | Search, schematic |
|---|---|---|---|---|
| 1 | +0.220 | +0.018 | -0.543 | -0.568 |
| 2 | +0.725 | +0.531 | +0.211 | +0.275 |
| 3 | -0.281 | -0.201 | -0.793 | -0.677 |
| 4 | -0.283 | -0.385 | -0.543 | -0.568 |
| 5 | +0.728 | +0.787 | -0.793 | -0.732 |
| 6 | +2.205 | +2.325 | -0.291 | -0.165 |
| 7 | +0.727 | +0.677 | -0.542 | -0.568 |
| 8 | +0.730 | +0.824 | +0.211 | +0.146 |
| 9 | +1.256 | +1.080 | +0.212 | +0.385 |
| 10 | +0.221 | +0.165 | +0.715 | +0.696 |
| 11 | -0.029 | +0.018 | -0.292 | -0.330 |
| 12 | -1.035 | -1.062 | -0.543 | -0.549 |
| 13 | +0.223 | +0.348 | +0.720 | +0.916 |
| 14 | +0.474 | +0.458 | +0.212 | +0.330 |
| 15 | +0.724 | +0.531 | +0.210 | +0.165 |
| 16 | +0.987 | +0.989 | -1.796 | -1.849 |
| 17 | +0.727 | +0.677 | +0.462 | +0.421 |
| 18 | -0.784 | -0.751 | +0.211 | +0.183 |
| 19 | +1.703 | +1.611 | -1.044 | -1.044 |
| 20 | -0.783 | -0.641 | +0.212 | +0.421 |
| Sigma | 0.819 | 0.807 | 0.639 | 0.669 |
| Mean | +0.423 | +0.400 | -0.190 | -0.156 |

The two methods agree within the ramps' own resolution. The fine ramp
moved 0.5 mV a decision and saw each crossing at the first decision past
the threshold, so its offsets fell on a grid of about 0.25 mV and its
hysteresis read 0.21 or 0.71 mV. The search finds 0 or 37 µV, so the latch
keeps less than one code of its last decision.

| Method | CPU a sample, extracted core | CPU a sample, schematic |
|---|---|---|
| Ramps | 84.5 s (1691 s for 20 samples) | 74.8 to 75.8 s, mean 75.1 s |
| Search | 28.4 to 32.3 s, mean 30.0 s | 25.7 to 29.2 s, mean 27.4 s |

The ramps' CPU time on the extracted core is the whole command's user and
system time from GNU time divided by the 20 samples, and each sample's wall
time was 83 to 86 s. Every other figure is ngspice's own CPU time from the
sample's ngspice_cpu.txt (modulator notes, CPU time).

### Without mismatch

The model bench runs comp_offset without mismatch at every corner (`signoff
sim signoff/binmod.toml comp_offset --corner C --samples 0`, extracted core
before the self-timed pulse):

| Corner | offset_mv | hysteresis_mv | CPU (s) |
|---|---|---|---|
| tt_1v20_27 | +0.110 | 0.037 | 29.7 |
| ss_1v08_125 | +0.055 | 0 | 24.4 |
| ss_1v08_m40 | +0.238 | 0 | 29.0 |
| ff_1v32_m40 | +0.146 | 0.037 | 32.3 |

The earlier ramps gave 0.12 mV with 0.08 mV of hysteresis at tt_1v20_27.
With the self-timed pulse and its redrawn core the search gives +0.275 mV at
ss_1v08_m40 (`signoff sim signoff/binmod.toml comp_offset --corner
ss_1v08_m40 --samples 0`), and CI's run of f909abc fitted the model with
+0.09 to +0.27 mV at the four corners. The 20-seed sigma at tt_1v20_27 in
that run is 1.01 mV on the extracted core. A cheaper search without mismatch could drop one of the two
fine searches, about 12 s a run, or about 1.6 min of CPU over the model
bench's eight runs in CI. That is not worth a second mode of the deck, so
the model bench runs the same search, and the parameters above stay
ordinary .param lines of the deck.

### Planted fault

The fault entry for the input NMOS at the symbol's default size is aimed at
comparator_delay, because comp_delay runs in about 23 s of CPU a corner
where comparator_offset reruns 20 samples. The faulted core was built in a
scratch copy of the project (the patch applied, then `make netlist layout
pex`), and `signoff sim signoff/binmod.toml comp_delay --corner C` was run
at each corner on its extraction. At every corner the faulted core set LP
high and LN low at all four decisions (+50, -5, -50 and +5 mV), so comp_delay
found a decision that was not correct at its sampling edge, printed no
delay_ns, and the row failed. The clean core decides all four correctly.

| Corner | LP at the four decisions | comparator_delay | ngspice CPU (s) |
|---|---|---|---|
| tt_1v20_27 | high, high, high, high | fails, no valid decision | 22.0 |
| ss_1v08_125 | high, high, high, high | fails, no valid decision | 21.9 |
| ss_1v08_m40 | high, high, high, high | fails, no valid decision | 23.9 |
| ff_1v32_m40 | high, high, high, high | fails, no valid decision | 23.5 |

Without mismatch the faulted core's threshold therefore lies below -50 mV.
The offset search on the faulted core under mismatch, which the entry used
before, follows.

With the input NMOS at the symbol's default size
(tests/faults/comp_input_default_size.patch applied to a copy of the
project, `make netlist layout pex` there, then `signoff sim
signoff/binmod.toml comp_offset --corner tt_1v20_27 --samples 20 -j 1`),
the offset sigma was 156.5 mV over the 20 seeds, far above the 8 mV limit,
so the row fails as the fault entry expects. Two samples (seeds 9 and 10)
lie below -300 mV and printed that bound, and the others ran from -271 to
+158 mV. Their hysteresis was -5.6 to -9.0 mV: with the small input NMOS
the pair decides against its last decision, as the first cut did (design
failures below), and the mean of the two searches removes it. The run took
10.47 min of ngspice CPU, 26 to 35 s a sample. Two samples of the ramps on
the same faulted core read -228.5 and +121.8 mV against the search's
-228.4 and +123.8 mV, at 92 and 90 s of CPU (`--samples 2`, the ramp deck
as above).

With a 3 mV guard, three of the first five faulted samples found their
thresholds outside the window, because a coarse decision after an unknown
state erred by up to half that hysteresis, and their searches ran again up
to the range's end at 46 to 50 s a sample. A 10 mV guard then let every
faulted sample through without the second pass. The search now runs with a
0.4 mV guard (fewer trials, above), so a core with that much hysteresis
takes the second pass again. It still finds its thresholds, at a higher
cost, and the fault is no longer aimed at this row.

## Noise estimate

ngspice has no periodic noise analysis, so comp_noise holds the OAI pair at
its balance point with CKE high and both inputs at 0.30 V and runs .noise
there. Each input is fed through the loop filter's output resistance (r2 in
parallel with rz, about 29 kΩ), so the noise of that resistance sampled on
the comparator's input capacitance is in the estimate. A hand .noise run of the
r2 and rz pair alone (res_typ, 27 C) gave 21.6 nV/√Hz at 10 MHz, the 4kTR
of 28.8 kΩ, so the kit's rppd carries its thermal noise. The bench integrates
the differential output noise at OAIP and OAIN up to 1/(2·t_int), where t_int
is the time from the CKE edge until the OAI outputs part by VDD/2 at 5 mV,
and refers it to the input with the gain at 1 kHz. Referring it frequency by
frequency would count the resistors' noise above the input pole in full,
although the comparator never sees it. A dynamic comparator is not linear, so
this is an estimate for the model, not a measurement.

| Corner | Balance point (V) | Gain at 1 kHz | t_int (ns) | noise_uv (µV rms) |
|---|---|---|---|---|
| tt_1v20_27 | 0.603 | 1.37 | 1.04 | 110 |
| ss_1v08_125 | 0.482 | 1.74 | 1.43 | 118 |
| ss_1v08_m40 | 0.538 | 0.51 | 1.79 | 175 |
| ff_1v32_m40 | 0.702 | 1.24 | 0.73 | 97 |

On the first-cut widths without wire loads the same bench gives 422 µV at
tt_1v20_27 and 687 µV at ss_1v08_m40.

## How the comparator works at 0.30 V

At 0.30 V the input NMOS, not the input PMOS, carries most of the gain.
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
wide for gain and long for matching. Both input devices work together, and
ss_1v08_m40, where the NMOS is weakest, is the slowest and noisiest corner.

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
- The noise budget first assumed that the noise falls as the square root of
  the scale, which put the factor at 12 to 14. Scale 14 gave 213 µV at
  ss_1v08_m40 (comp_noise), because the noise band widened as the pair got
  faster (table above). Scale 18 was kept.
- The first evaluate pulse (M7 at 0.3 / 4 µm) was 10.2 ns at tt_1v20_27 and
  10.9 ns at ss_1v08_m40 (dac_clk), only 3.5 times the decision time there.
  M7 at 6 µm gives 17.0 ns at ss_1v08_m40.
- With the small first-cut clock input stage, the delay line's long gate on
  clkb slowed the CKE edge, and the delay was 2.10 ns at tt_1v20_27 and
  3.07 ns at ss_1v08_m40 (comp_delay, with the input steps of the next
  item). Doubling the input stage, the clkd buffer and the NAND's pull-down
  brought it to 1.99 and 2.93 ns.
- With the scaled core and the pulse, one of the 20 mismatch samples of
  comp_offset at tt_1v20_27 (seed 15) stopped at 39.6 µs, on a clock edge,
  with 'timestep too small' at node vdd, so the offset row had no value.
  The same deck ran with a 2 ns step limit or with trtol at 7 (hand runs of
  that sample's deck). comp_offset now runs at a 2 ns step limit, and the
  offset figures above come from that setting.
- The first search deck read each decision at its transient's stop time
  (125 and 625 ns). At ff_1v32_m40 without mismatch the measure found no
  point there in three coarse trials, so signoff voided the run
  (`signoff sim signoff/binmod.toml comp_offset --corner ff_1v32_m40
  --samples 0`). The deck now reads each decision 1 ns before the stop.
- comp_delay stepped its input 150 ns before each decision. On the scaled
  core, 30 kΩ and the input capacitance settle with a time constant of 40 to
  60 ns, so the core saw -1.28 mV instead of -5 mV at tt_1v20_27 and
  -0.47 mV at ff_1v32_m40 (vin_minus5_mv), and the delays of 1.99 and
  1.59 ns were those of a smaller overdrive. The steps now come 50 ns after
  the previous rise, the core sees -4.97 to -5.00 mV, and the delays are
  1.71 and 1.26 ns.
- The planted fault that leaves the input NMOS at the symbol's default size
  gave offsets beyond the ±150 mV coarse ramp in 7 of 20 samples on the
  extracted core (`signoff run signoff/binmod.toml --only faults` and a
  scratch copy with `--samples 20`), so those samples printed no offset and
  the row had no figure. The coarse ramp now spans ±300 mV, and a core whose
  threshold lies beyond it prints the ramp's end, ±300 mV, as a bound with a
  line that says so. On a faulted copy the first samples then read -269,
  +91, -65, -183 and -58 mV (`signoff sim signoff/binmod.toml comp_offset
  --samples 20`, stopped after five samples). On the extracted clean core
  one sample of the old bench took 6.5 min of CPU, so the ramps were also
  shortened (12 mV coarse steps, 0.5 mV fine steps), which halved it. Four
  samples at tt_1v20_27 read a sigma of 0.80 mV with the old ramps and
  0.98 mV with the new ones (`--samples 4`, extracted).
- The first comp_pulse checked for a second CKE pulse with a measure that
  should find nothing, and signoff rejects a deck in which a measure fails.
  The deck now compares the last CKE rise in each cycle with the first, and
  measures DONE's rise only where DONE went above VDD/2.
- comp_pulse's threshold search lost its bounds after the first run: every
  tran opens a new plot, and vectors of the old plot are out of reach. The
  bounds, the trial value and the buffer thresholds are now kept in plain
  control variables.
