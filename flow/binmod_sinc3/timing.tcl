# Routed decimator timed at one corner with its own extraction

foreach liberty $::env(TIMING_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# extraction
set folder $::env(TIMING_FOLDER)
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)
write_spef $folder/binmod_sinc3.spef
read_spef $folder/binmod_sinc3.spef

# The tree builder's dummy loads (clkload*) drive no net and are listed as
# unannotated drivers, so we count only drivers that have a net. OpenSTA
# gives the string NULL for a pin without one.
report_parasitic_annotation -report_unannotated > $folder/parasitics.rpt
set unannotated 0
set listing [open $folder/parasitics.rpt]
foreach line [split [read $listing] "\n"] {
  if { [regexp {^ (\S+)$} $line -> name] } {
    if { ![string match */* $name] || [[get_pins $name] net] ne "NULL" } {
      incr unannotated
    }
  }
}
close $listing

# reports
check_setup -verbose > $folder/check_setup.rpt
report_checks -path_delay max -fields {slew cap fanout} -digits 4 > $folder/setup.rpt
report_checks -path_delay min -fields {slew cap fanout} -digits 4 > $folder/hold.rpt

puts "unannotated drivers with a net: $unannotated"
puts "worst setup slack: [worst_slack -max]"
puts "worst hold slack: [worst_slack -min]"
