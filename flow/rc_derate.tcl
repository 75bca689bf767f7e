source $::env(PLATFORM_DIR)/setRC.tcl

# DERATE
# write_sdc leaves out set_timing_derate, so every step after synthesis would repair
# timing without it. The lines are applied again from the source SDC.
set sdc_channel [open $::env(FRAQUIL_SDC)]
foreach line [split [read $sdc_channel] "\n"] {
  if { [regexp {^\s*set_timing_derate\s} $line] } {
    puts $line
    eval $line
  }
}
close $sdc_channel
