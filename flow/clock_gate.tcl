# Clock gate AND as one kit cell
# Left to ABC, the AND after the enable latch came out as a NAND and an inverter, and the clock
# tree builder then cloned that inverter beside every gated register. A fixed cell keeps one
# gate at the root of the gated tree.
set map [file join [file dirname [file normalize [info script]]] clock_gate_map.v]
select -assert-count 1 w:gclk %ci2 t:\$and %i
techmap -map $map w:gclk %ci2 t:\$and %i

set found [string trim [tee -q -s result.string select -list w:gclk %ci2 t:sg13g2_and2_2 %i]]
if { [llength [split $found "\n"]] != 1 || $found eq "" } {
  error "clock gate: expected one sg13g2_and2_2 driving gclk, found '$found'"
}
yosys cd $::env(DESIGN_NAME)
yosys rename [string range $found [expr {[string first / $found] + 1}] end] clock_gate
yosys cd
setattr -set keep 1 c:clock_gate
