# Drawn cells

ag_sw, ag_ls, ag_drv and ag_nov are drawn by the Magic scripts in layout/, which place kit
devices with magic::gencell and wire them with their own rectangles. The drawing procedures
shared by the scripts are in layout/common.tcl. Each cell's own configuration runs the kit's
DRC, LVS against its xschem netlist and a capacitance-only extraction (README, drawn cells).

## Design failures met

**A rerun drew over the old cell.** The scripts began with `load CELL`, which reads the
CELL.mag of an earlier run, so a shape removed from a script stayed in the layout. It hid the
planted layout fault at first: LVS still passed in signoff's copy of the build. Each script
now deletes its .mag first, and the make rule removes the cell's .mag and GDS before Magic
runs.

**Narrow devices broke the metal rules.** The generator's own stacked vias on the 0.15 to
0.3 µm devices of ag_nov broke the Metal1 and Metal2 spacing rules, so ag_nov turns those
vias off and draws its own. The sizes are the schematic's.

**ag_nov's halves do not match yet.** FB1 carries about 13 fF of wiring against 10 fF on
FB2, because the two feedback tracks cross and sit on different tracks, so the extracted
PH1-to-PH2 gap is 1.1 to 1.7 ns longer than the other (clock note). Mirrored links cut the
difference from 1.5 to 1.3 ns at tt. This is open.
