# smirel_ctrl sign-off timing: the routed design and its extracted parasitics at one Liberty
# corner alone, with the constraints' 5 % derate. Environment: LIB, ODB, SPEF, SDC, REPORT.
read_liberty $::env(LIB)
read_db $::env(ODB)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

set f [open $::env(REPORT) w]
puts $f "corner liberty $::env(LIB)"
close $f
foreach cmd {
  {check_setup -verbose}
  {report_worst_slack -max -digits 4}
  {report_worst_slack -min -digits 4}
  {report_tns -digits 4}
  {report_checks -path_delay max -fields {slew cap} -digits 3}
  {report_checks -path_delay min -fields {slew cap} -digits 3}
  {report_power}
} {
  tee -append -file $::env(REPORT) $cmd
}
