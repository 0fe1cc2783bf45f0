Design review
=============

The Binmod architecture was reviewed before design work by working concrete
cases through it at the worst corner. A second reading of the architecture and
the specification added four cases (R1 to R4 below), and a second round after
the first modulator ran on transistors added DR10 to DR16. A third round, on the
self-timed evaluate pulse, the peak SNDR at the slow cold corner and CI's CPU
time, added DR17 to DR20. A fourth round, before the macro was drawn, added
DR21 to DR24 on the model's reading of the drawn filter, the c2 fault, the
balanced start of the density runs and CI on two cores. A fifth round, on
the plan for the input switch matrix and the two modes and on CI's time with
the matrix, added DR25 to DR30. Each finding is kept here with its fix and the
test or run that covers it. A finding whose part is not built yet is marked so,
and its part stands on the pending list in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - Comparator inputs at 0.55 V and VDD = 1.08 V leave the input NMOS and
       PMOS both near threshold. The losing OAI output settles mid-rail, the
       latch can sit with both outputs high when sampled, and BS sticks at 1.
     - blocks the specification
     - rppd legs rsh from x1p and x1n to VSS put the comparator inputs near
       0.30 V. There the input PMOS is well on and the input NMOS works in
       subthreshold, and both pull the decision the same way (see the
       comparator notes).
     - comp_delay at every corner prints no delay unless LP and LN are
       complementary and valid at every sampling edge. Run with --at vdd=1.32
       at ss_1v08_m40 and tt_1v20_27 (2.40 and 1.78 ns, valid levels).
   * - DR2
     - cap_cmim with its bottom plate on VSS makes c1 and c2 grounded
       capacitors, which costs four times the area for the same loop gain and
       leaves 57 to 61 dB of peak SNDR within 40 pF.
     - blocks the specification
     - c1 and c2 are floating capacitors between p and n, each split into two
       halves with the plates swapped.
     - Loop-filter schematic. The model bench (sndr_peak) at every corner,
       which reads c1 and c2 from the filter's devices at the corner as 2C a
       side. The planted c2 fault drops the peak SNDR to 52.5 dB (model notes).
   * - DR3
     - A configuration of kind models runs no DRC, LVS or extraction, so the
       drawn core would go unchecked.
     - blocks the specification
     - binmod_core is one leaf. Once drawn it gets its layout key and a
       configuration of kind analog.
     - signoff run on signoff/binmod_core.toml in CI: KLayout's DRC, Magic's
       extraction and netgen's LVS, and the delay row on the extracted core
       at every corner. Magic's DRC count in make layout.
   * - DR4
     - A planted input-pair fault at L = 0.13 µm leaves the pair's sigma under
       8 mV, so the fault would not be caught.
     - blocks CI
     - The planted fault leaves the input PMOS at the symbol's default size,
       and comp_offset ramps across ±150 mV so every faulted seed still finds
       its threshold.
     - Superseded by DR11. comp_offset now ramps across ±300 mV, because the
       faulted input NMOS gives offsets beyond ±150 mV.
   * - DR5
     - The offset budget counted only the input pair. The cross-coupled NMOS
       conducts while the inputs decide and adds about 9.5 mV at equal size.
     - blocks the specification
     - Offset budgeted device by device, with a long and narrow cross-coupled
       NMOS (W/L a sixtieth of the input PMOS's, 22.5 µm² at the scaled widths) and a wide, long
       input NMOS that carries most of the gain at 0.30 V.
     - comp_offset, 20 seeds at tt_1v20_27: sigma 0.67 mV on the schematic
       (earlier ramps), 0.76 mV on Magic's extraction of the core (CI run of
       448d9ad) and 0.82 mV on the merged-finger extraction, whose devices
       draw their mismatch once a device rather than once a finger (CI run of
       b3be5ce). Each
       device group's share from `make offset-share` (schematic, 10 seeds a
       group) is in the datasheet: the input NMOS carries 36 % of the
       variance and the cross-coupled NMOS 13 %.
   * - DR6
     - A density deck that starts from .op holds (Vin ± VREF)/2 across the
       filter, so the window opens on a transient.
     - blocks the specification
     - Every modulator deck that starts at full supply sets .ic on the c1 and
       c2 nodes at their common mode with no differential charge. The
       measurement fails when BS has not toggled by cycle 32.
     - density, density_shift and power at every corner they run. pytest case
       with a bitstream that never toggles.
   * - DR7
     - The swapped-edge guard saw BS cross mid-rail at a clock rise during the
       supply ramp of the startup bench.
     - blocks the specification
     - The edge check applies inside the weighted window only. Short-file and
       early-end checks cover the whole run.
     - startup at every corner. pytest cases for an edge before the window and
       a swapped edge inside it.
   * - DR8
     - The model bench held the agreement runs, and the planted c2 fault reruns
       it at every corner, which made 57 modulator transients.
     - costs CI time
     - agreement is a bench of its own and the model bench runs no transistor
       transient.
     - agreement and model are separate command benches. CI's wall time is in
       the README with the run that gave it.
   * - DR9
     - The quantisation noise line held only at typical, and the resistor line
       left out r2.
     - costs margin
     - Each noise line is set at its worst corner. The resistor line holds
       rin, rfb, rsh and r2.
     - lf_noise at every corner, which the model bench runs and feeds to the
       model as white input noise, with comp_noise per decision.
   * - R1
     - The SNDR tone at 976.6 Hz puts its third harmonic at 2.93 kHz, outside
       the band, so odd-order distortion never enters the SNDR sum.
     - blocks the specification
     - The model's sweep uses bin 19 (579.8 Hz, third harmonic at 1739 Hz)
       and counts every harmonic up to 2.5 kHz.
     - The model bench's amplitude sweep at every corner (tone at bin 19,
       Hann window, bins 3 to 81 with the harmonics at 38, 57 and 76). The
       measurement refuses a tone whose third harmonic leaves the band
       (tests/test_spectrum.py).
   * - R2
     - comp_delay timed the latch output that changes. On the clock edge one
       latch output can move at once whatever the input, so the bench could
       report 0.3 ns while the other output settles at 7 ns.
     - blocks the specification
     - delay_ns runs from CLK 50 % to the last time that either LP or LN
       enters its final level, for both polarities.
     - comp_delay at every corner.
   * - R3
     - The decimator marked its first two codes after reset valid while the
       sinc3 kernel was still filling, so a first read after reset gives a
       false value.
     - blocks the specification
     - valid stays low after reset until the whole kernel and the pipeline
       hold real input bits. The decimator bench requires the first valid code
       for constant ones to be 64,000,000.
     - decim_bench (decimator_bench, Icarus): the first valid code for
       constant ones is 64,000,000 at the fourth strobe, and a valid pulse
       while the kernel reaches back past reset counts as a failure.
   * - R4
     - The comparator benches drove the inputs at 0.6 V, where the input NMOS
       also conducts, so delay, offset and noise came from the wrong operating
       point.
     - blocks the specification
     - The comparator benches drive the core at 0.30 V, the loop filter's
       output common mode. The 0.6 V rule holds for modulator inputs only.
     - comp_delay, comp_offset and comp_noise.
   * - DR10
     - With the first-cut comparator's 644 µV of noise at ss_1v08_m40 and
       60 pF of loop-filter capacitance, the behavioural loop (tone at bin 19,
       every harmonic in band counted) gives 65.1 dB peak SNDR, under the
       specification's 66 dB.
     - blocks the specification
     - Every device of the OAI pair, its buffers and the latch scaled by one
       factor until comp_noise is at most 200 µV at every corner, and c1 and
       c2 raised to 60 pF floating each.
     - comp_noise at every corner: 110, 118, 175 and 97 µV on the schematic
       and 105, 114, 167 and 95 µV on the extracted core at tt_1v20_27,
       ss_1v08_125, ss_1v08_m40 and ff_1v32_m40. studies/choose_lf.py with
       each corner's schematic noise projects 73.0 to 76.0 dB peak SNDR
       (behavioural loop). The model bench (sndr_peak), with each corner's
       comp_noise and lf_noise on the extracted core, gives 71.4 to 74.8 dB
       (model notes; README for the CI run).
   * - DR11
     - A planted offset fault on the input PMOS is missed, because at 0.30 V
       the input PMOS sits in triode and carries little of the gain.
     - blocks CI
     - The planted fault leaves the input NMOS, which carries the gain, at the
       symbol's default size.
     - The comp_input_default_size fault on comparator_offset, caught in CI's
       signoff run with a sigma of 137.8 mV on the extracted core.
   * - DR12
     - Once the core is drawn, a schematic-only size fault leaves the drawn
       device in place and the extracted core prints the clean sigma.
     - blocks CI
     - The layout script takes every device's w, l and ng from the core's
       netlist, and the fault's build reruns the netlist and the layout.
     - The same fault entry, whose build is make netlist layout, on the
       extracted core.
   * - DR13
     - The losing OAI side draws current through the whole 250 ns evaluate
       phase, so a comparator scaled for noise would pass the 80 µW row.
     - blocks the specification
     - binmod_clkbuf gives the comparator a short evaluate pulse on each CLK
       rise, and the NAND latch holds the decision until the next pulse.
     - power at tt_1v20_27 (18.2 µW on the schematic, 21.2 µW with the
       extracted core) and comp_delay at every corner with the pulse. The
       pulse is 15.9, 25.5, 17.0 and 11.4 ns at the four corners (dac_clk,
       schematic), at least 5.9 times the comparator delay.
   * - DR14
     - comp_noise drove the comparator from ideal sources, so the filter's
       output resistance sampled on the comparator's input capacitance was in
       no estimate.
     - costs margin
     - comp_noise feeds each input through rz in parallel with r2 (kit rppd
       at the corner) and refers the integrated output noise to the input
       with the low-frequency gain.
     - comp_noise at every corner.
   * - DR15
     - signoff renames an extracted cell's inner nets only in plain decks, so
       a command bench that probes xcore.x1.outp stops on the extracted core.
     - blocks the specification
     - The OAI outputs are core ports OAIP and OAIN, and every bench probes
       ports.
     - comp_noise and comp_delay probe OAIP, OAIN, LP and LN on the extracted
       core in signoff run, and the model and agreement benches run them on
       the extracted core at every corner.
   * - DR16
     - The transfer and supply-shift budgets took a comparator offset at the
       input as it is, but it reaches the input divided by the first pole's
       gain of 0.273.
     - costs margin
     - The budget lines carry the factor (1.1 mV systematic, 0.55 mV shift).
     - density and density_shift at every corner on the extracted core;
       make mismatch at typical, five seeds on the schematic: 0.130 to
       0.329 % FS with the self-timed pulse (0.117 to 0.202 % FS before it).
   * - DR17
     - DONE taken as the NAND of the two set inputs fires while both OAI
       outputs fall together at the start of evaluation, before the pair has
       decided, so the latch would follow mismatch instead of the input. The
       first buffers trip about 70 mV under the pair's balance points at the
       slow corners.
     - blocks the specification
     - DONE = !setn·resetn·!LN + !resetn·setn·!LP, one OAI333 gate in
       binmod_comp on the buffer and latch outputs, never on OAIP or OAIN.
       It clears an arming latch in binmod_clkbuf that CLK low sets again,
       so there is one CKE pulse a cycle, and the delay line stays as the
       time-out.
     - comp_delay at every corner fails when CKE falls before LP and LN reach
       their final levels. comp_pulse prints the lowest OAI output in the
       common-mode fall against each first buffer's threshold at the four
       corners and at ff transistors, 125 C and 1.08 V: the margin is 116,
       34, 41, 185 and 28 mV on the extracted core (comparator notes). The
       balanced decision still ends on DONE, because a noiseless simulation
       cannot hold the pair at balance through the time-out; that case stands
       on the pending list.
   * - DR18
     - CI took 237 min of CPU and 42 min of wall time on 8 cores, about two
       hours on two, past CI's limit. Simulator settings do not buy it back.
     - blocks CI
     - trtol 3 and the 5 ns step limit stay. comp_offset finds each
       threshold by successive approximation instead of ramps, and the model
       bench takes the DAC's on-resistance from a short AC deck (dac_ron)
       instead of the edge transient.
     - CI's CPU and wall time from GNU time in a fresh clone, and the CPU
       table by bench from that run (modulator notes, README). Not met:
       .ci/run of f909abc took 286 min of CPU and 51 min of wall time on 8
       cores. The offset search halved comp_offset's CPU, but each modulator
       transient now costs about 28 % more with the self-timed pulse's 22
       transistors, and the 41 transients take 228 min. The gap stands on
       the pending list.
   * - DR19
     - The budgets missed their own targets: the noise lines summed to
       130 µV (71.7 dB at -3 dBFS) and the power lines to 16 µW against 15 µW.
     - costs margin
     - The model sets the noise line. The pulse that ends with the decision
       takes the losing side's current away, so the comparator stays at
       eighteen times the first cut. The flip-flop's clock and master output
       drive the wire across the drawn core, which had made a one reach the
       DAC 0.43 ns after a zero and cost about a decibel.
     - The model bench at every corner on the extracted core in CI's run of
       f909abc: 75.7, 74.8, 73.3 and 74.8 dB (four seeds). power at
       typical: 11.24 µW extracted, against the 17 µW target. comp_delay:
       2.29 ns at typical and 3.81 ns at ss_1v08_m40 extracted, under the 2.5
       and 4 ns targets.
   * - DR20
     - The peak SNDR was the best of 15 single runs, each uncertain by about
       half a decibel, so scatter alone could meet or miss a stretch row half
       a decibel away.
     - costs margin
     - The model bench takes the mean SNDR of four seeds at each amplitude
       before it takes the peak, and prints the single-run peak beside it.
     - The model bench at every corner, with sndr_peak_db (four seeds) and
       sndr_peak_single_db recorded side by side (model notes, datasheet).
   * - DR21
     - The model bench read the filter one device a role between two named
       nodes and stopped on anything else. Magic's extraction of the drawn
       filter has series unit strips with inner nets, dummy strips and
       coupling and substrate capacitance on every net, so the fit would
       stop at every corner and every row that the model feeds would fail.
     - blocks the specification
     - The reader takes each role as a chain of units whose inner nets join
       nothing but capacitance and adds them up, drops a strip with both ends
       on one net, counts capacitance between x1p and x1n (zp and zn) in c1
       (c2), and puts every other capacitance on the x1 or z node that it
       loads.
     - tests/test_lf_reader.py on an extraction-style netlist of the filter
       (tests/cases/lf_extracted). In CI's run of bd8ea02 the model bench on
       the extracted leaves gave 75.71, 75.20, 73.73 and 74.77 dB at the four
       corners, and the density bench's agreement 0.036 to 0.085 % FS.
   * - DR22
     - The c2 fault patched the schematic alone, with l in nanometres, and
       built only the netlist. With the filter drawn, the model would read the
       unchanged layout and miss the fault, and a 70 nm cap_cmim cannot be
       drawn.
     - blocks CI
     - The filter's script takes every size from its netlist. The fault
       enters c2's units at 1/32 of their side (2.21 µm squares) in the
       filter's generator and schematic, and its build is `make netlist
       layout pex`.
     - In a patched copy built that way the model fitted c2 at 102 to 114 fF
       and the peak SNDR fell to 53.8, 59.5, 59.6 and 55.5 dB at the four
       corners (model notes, planted fault). In CI's run of bd8ea02 it was
       caught at every corner through sndr_peak, at 53.7, 59.9, 59.8 and
       55.4 dB.
   * - DR23
     - A power-on start at -400 and +400 mV leaves 109 to 150 mV across c1
       and c2, which the loop needs about 150 cycles to work off, so BS
       would be stuck inside the density window. The balanced .ic named
       inner nets that the drawn filter might not carry.
     - blocks the specification
     - Only the 0 V run starts at power-on, and it is the start-up case. The
       -400 and +400 mV runs start with x1p, x1n, zp and zn balanced, nets
       that the drawn filter labels and its extraction keeps, and the
       density bench fails when such a run starts with more than 2 mV across
       c1 or c2.
     - The density bench at every corner in CI's run of bd8ea02 on the
       extracted leaves, with its start check, and the start-up row at 0.036
       to 0.091 % FS (modulator notes). At tt_1v20_27 on the schematic filter
       the balanced runs started with under 1e-12 mV across c1 and c2.
   * - DR24
     - The two-core budget did not close: 188 to 202 min of CPU, about 11 min
       of serial steps, and the last density job alone about 18.5 min.
     - blocks CI
     - The density bench gives every modulator figure from one transient per
       input and corner (12 transients where CI ran 29), the input-NMOS fault
       is caught by comparator_delay instead of a 20-sample offset search,
       the offset search takes 5 fine trials a threshold instead of 10, the
       macro signs off on a merged-finger extraction, and `make check` runs
       the modulator's configuration beside the other five, started first.
     - `.ci/run` in a fresh clone of bd8ea02 on eight cores (GNU time):
       41 min 43 s of wall time and 258.7 min of CPU, and about 131 min held
       to two cores by the estimate (1.3 min of serial steps plus half the
       CPU, which exceeds the longest job, 27.0 min). Not met: the drawn
       filter's 150 strips and their couplings make each transient about 1.6
       times as long. The CPU table by bench, the two-core estimate and the
       attempts are in the modulator notes and the README, and the gap stands
       on the pending list.
   * - DR25
     - The planned gate (NMOS 60 µm, PMOS 120 µm at 0.13 µm) peaks at 1.17 to
       1.23 kΩ near 0.55 V at ss_1v08_m40, where both devices are near
       threshold, between two points of a coarse scan that read 450 and
       551 Ω, so inmux_ron would fail.
     - blocks CI
     - Gates of 32/64 µm at L = 0.35 µm, chosen from a scan of one gate in
       5 mV steps over eight lengths (input matrix notes, Gates), and
       inmux_ron steps 10 mV from 0.08 to 1.12 V in both phases. The model's
       table of Ron against the pin voltage belongs to the model's modes,
       which are not built yet.
     - inmux_ron on the extracted matrix at every corner: 164.6 / 272.2 /
       455.0 / 99.8 Ω (tt_1v20_27 / ss_1v08_125 / ss_1v08_m40 /
       ff_1v32_m40) in CI's run of cdcea68, peak at 0.62 V at ss_1v08_m40
       (input matrix notes).
   * - DR26
     - At 1.08 V a full-scale input puts the selected pin at 1.1 V, above VDD,
       where the seven off PMOS on that node conduct; at ff transistors,
       125 C, 1.08 V the planned gate lost 0.62 % FS at 1.0 V.
     - costs margin
     - inmux_leak sets the selected channel to 0, ±400 and ±800 mV with every
       other channel at ±1.0 V, at every corner and at that crossing, and
       prints the ±1.0 V error for the datasheet.
     - inmux_leak and inmux_leak_ff_hot on the extracted matrix: at most
       0.0041 % FS at the corners and 0.0218 % FS at the crossing up to
       ±0.8 V; at ±1.0 V 0.0158 % FS at ss_1v08_125 and 0.143 % FS at the
       crossing, printed only (CI's run of cdcea68).
   * - DR27
     - With the matrix in all 27 modulator transients, CI would take about
       130 min on two cores, because the 16 gates and the decoder nearly
       double a transient's CPU.
     - blocks CI
     - density and density_shift keep judging binmod, whose VINP and VINN
       meet rin, and the matrix rides only in the macro's power deck and in
       chop_residual. The modulator benches simulate a reduced extraction of
       the filter, each chain's inner strips merged into two rppd devices,
       and a third lever is sought (modulator notes, Reduced filter and
       Integration method).
     - `.ci/run` in a fresh clone of cdcea68 on eight cores: 59 min 39 s of
       wall time and 383.3 min of CPU, about 194 min on two cores by the
       estimate. Not met: the chopped pair's two samples take 72 min and the
       loaded transients did not show the reduced filter's saving; the CPU
       table and the attempts are in the modulator notes and the README,
       and the gap stands on the pending list.
   * - DR28
     - SETTLE set from the x1 pole assumes a decay that a running loop does
       not have, and the sequencer's planted fault (no wait) would be missed
       because the decimator's first valid code comes 400 cycles later
       anyway.
     - blocks CI
     - The model sets SETTLE, and the sequencer's planted fault is BS left
       uninverted on CHOP = 1.
     - Not built yet: the sequencer, seq_bench and settle_error belong to the
       next step, and they stand on the pending list.
   * - DR29
     - Densities move in steps of 0.0061 % FS (the weights sum to 16,512), so
       a 0.005 % test of the reduced filter demands identical bits, and the
       window's own pattern moves a chopped pair by up to 0.017 % FS.
     - costs margin
     - The reduced filter is judged on each role's R and each node's C
       within 0.01 % and on densities within one step. chop_residual holds
       the residual to 0.03 % FS on fixed mismatch seeds, and `make chop`
       runs 20 seeds outside CI.
     - The reduced filter gave every bit of the full one in a transient at
       +400 mV at tt_1v20_27 and ss_1v08_m40, with R and C within 0.00003 %
       (modulator notes, Reduced filter). chop_residual in CI's run of
       cdcea68: 0.0068 and 0.0098 % FS on seeds 1 and 2. `make chop` has run
       8 of its 20 seeds (σ 0.0049 % FS against the model's pattern σ of
       0.0074 to 0.0088 % FS, chopped-pair notes); the other 12 are not run
       yet.
   * - DR30
     - While VDD ramps up the decoder's outputs sit near 0 V, so every PMOS
       conducts and all channels are joined for a while.
     - costs margin
     - inmux_switch ramps VDD and prints the VDD at which the channels part,
       and the datasheet states it as an application condition.
     - inmux_switch on the extracted matrix: the channels part at 0.90 /
       0.96 / 0.80 / 0.88 V, and the break-before-make gap is at least
       7.2 ns against the 0.1 ns row (CI's run of cdcea68).
