source [file join [file dirname [info script]] load.tcl]

# ACTIVITY
read_vcd -scope $::env(FLOW_VCD_SCOPE) $::env(FLOW_VCD)
report_activity_annotation

# POWER
report_power -digits 6
