# Routed ag_search at one library corner
# Environment: STA_RESULTS (the flow's results folder), STA_LIBERTY, STA_REPORTS

foreach name {STA_RESULTS STA_LIBERTY STA_REPORTS} {
  if { ![info exists ::env($name)] } {
    puts stderr "sta.tcl: $name is not set"
    exit 1
  }
}
set results $::env(STA_RESULTS)
set reports $::env(STA_REPORTS)

read_liberty $::env(STA_LIBERTY)
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1
set sta_gated_clock_checks_enabled 1

# Annotation and constraint checks, bracketed for the bench
puts "begin unannotated"
report_parasitic_annotation -report_unannotated
puts "end unannotated"
puts "begin check_setup"
check_setup -verbose
puts "end check_setup"

# Clock gate: the registers behind it and behind the free-running tree
proc registers_from { net } {
  set count 0
  set queue [list $net]
  while { [llength $queue] } {
    set net [lindex $queue 0]
    set queue [lrange $queue 1 end]
    foreach iterm [$net getITerms] {
      if { ![$iterm isInputSignal] } {
        continue
      }
      set master [[[$iterm getInst] getMaster] getName]
      if { [regexp {^sg13g2_(s?df|dl[hl])} $master] } {
        incr count
      } elseif { [regexp {^sg13g2_(buf|inv)_} $master] } {
        foreach output [[$iterm getInst] getITerms] {
          if { [$output isOutputSignal] && [$output getNet] != "NULL" } {
            lappend queue [$output getNet]
          }
        }
      }
    }
  }
  return $count
}

set block [ord::get_db_block]
set gate [$block findInst clock_gate]
puts "begin clock_gate"
if { $gate != "NULL" } {
  set registers 0
  foreach inst [$block getInsts] {
    if { [regexp {^sg13g2_(s?df|dl[hl])} [[$inst getMaster] getName]] } {
      incr registers
    }
  }
  puts "cell [[$gate getMaster] getName]"
  puts "gated [registers_from [[$gate findITerm X] getNet]]"
  puts "free [registers_from [[$block findBTerm CLK] getNet]]"
  puts "registers $registers"
  puts "checks [llength [find_timing_paths -path_delay min_max -to [get_pins clock_gate/B]]]"
}
puts "end clock_gate"

# Reports
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3 > $reports/hold.rpt
report_clock_skew -digits 3 > $reports/skew.rpt

# Figures
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"

set cells 0
foreach inst [$block getInsts] {
  if { ![[$inst getMaster] isFiller] } {
    incr cells
  }
}
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts "cells = $cells"
puts "core_area_um2 = [format %.1f [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]"
