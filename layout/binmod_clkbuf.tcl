# Draws binmod_clkbuf from its netlist in Magic; run by make layout

set netlist build/binmod_clkbuf.spice
set gdsout build/binmod_clkbuf.gds
random seed 1

source layout/common.tcl

# Signal flow runs west to east: the input stage, the delay line with its
# long PMOS M7 over the MOS capacitor M9, the CLK and CKL buffers, the NAND3
# and CKE driver, and the arming latch at the DONE end. The taps are as far
# apart as the core's, so the VDD and VSS rails line up with its own. The
# east ports take every other track of the lowest five, because their edge
# pads are wider than a track.
rows::draw [dict create \
    cell binmod_clkbuf \
    netlist $netlist \
    prow {M1 M7 M10 M3 M5 M12 M13 M18 M16 M21 M20 M25 M24} \
    nrow {M2 M9 M8 M11 M4 M6 M14 M15 M19 M17 M22 M23 M27 M26} \
    top VDD \
    bottom VSS \
    align left \
    tap_span 21.36 \
    order {{CLK DONE} clkb {dly CKE} {clkd armed_pullup} CKL} \
    ports {CLK west CKE east CKL east DONE east}]

finish $gdsout
quit -noprompt
