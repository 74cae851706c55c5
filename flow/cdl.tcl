# CDL of the routed ag_search for LVS
# Environment: CDL_RESULTS (the flow's results folder), CDL_MASTERS, CDL_OUT

foreach name {CDL_RESULTS CDL_MASTERS CDL_OUT} {
  if { ![info exists ::env($name)] } {
    puts stderr "cdl.tcl: $name is not set"
    exit 1
  }
}

read_db $::env(CDL_RESULTS)/6_final.odb
write_cdl -masters $::env(CDL_MASTERS) $::env(CDL_OUT)
