# Draws binmod_dac from its netlist in Magic; run by make layout

set netlist build/binmod_dac.spice
set gdsout build/binmod_dac.gds
random seed 1

source layout/common.tcl

# The P side (M1 to M4) stands left of x = 0 and the N side (M5 to M8) is
# its mirror image, drivers outside and pre-drivers in the middle. Q and QB
# sit a track apart so that their edge pads keep their spacing.
rows::draw [dict create \
    cell binmod_dac \
    netlist $netlist \
    prow {M3 M1 | M5 M7} \
    nrow {M4 M2 | M6 M8} \
    top VREF \
    bottom VSS \
    order {{DACP DACN} QB {predp predn} Q} \
    ports {Q west QB west DACP north DACN north}]

finish $gdsout
quit -noprompt
