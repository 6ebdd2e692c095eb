# synth.tcl: Yosys check of emilc_ctrl on the kit's standard cells.
#   yosys -c rtl/synth.tcl            (run from anywhere; `make synth` also checks the log)
# Reads the RTL with read_slang (file list rtl/emilc_ctrl.f), synthesises it (synth -top
# emilc_ctrl), fails on any latch (a combinational loop, which is what read_slang makes of an
# incomplete always_comb, or generic $dlatch/$_DLATCH_*/SR cells after synth, latch cells after
# mapping), maps the flops (dfflibmap) and the logic (abc) to sg13g2_stdcell at its
# typical corner (1.20 V, 25 C), fails on any unmapped flop, and prints the figures
#   latches = N, flops = N, cells = N, area_um2 = A
# (area from the Liberty cell areas, no wiring). Work files in build/logic/synth/.
yosys -import

set root [file normalize [file join [file dirname [info script]] ..]]
cd $root
if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
set lib [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib sg13g2_stdcell_typ_1p20V_25C.lib]
if {![file readable $lib]} { error "standard-cell Liberty not found: $lib" }
set out [file join $root build logic synth]
file mkdir $out

# The cells as blackboxes with their pin directions, so that `check` reads the mapped netlist.
read_liberty -lib $lib
read_slang -f rtl/emilc_ctrl.f --top emilc_ctrl
hierarchy -check -top emilc_ctrl
synth -top emilc_ctrl -flatten

# No latch of any kind may come out of the RTL. read_slang turns a variable that an always_comb
# leaves unassigned on some path into a combinational loop (the variable feeds itself), not into
# a $dlatch cell: `check -assert` fails on such a loop (and on undriven or multiply driven
# nets), the select on the latch cells themselves.
check -assert
select -assert-none {t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH_* t:$_DLATCHSR_* t:$sr t:$_SR_*}

dfflibmap -liberty $lib
abc -liberty $lib
opt_clean -purge

# Every flop is a library cell now, no latch cell was used, and the netlist has no loop.
check -assert
select -assert-none {t:$_DFF_* t:$_DFFE_* t:$_SDFF_* t:$_ALDFF_* t:$_DFFSR_* t:$_DLATCH_*}
select -assert-none {t:sg13g2_dlhq_* t:sg13g2_dlhr_* t:sg13g2_dlhrq_* t:sg13g2_dllr_* t:sg13g2_dllrq_*}

tee -q -o [file join $out stat.txt] stat -liberty $lib
write_verilog -noattr [file join $out emilc_ctrl_syn.v]

set fh [open [file join $out stat.txt] r]
set stat [read $fh]
close $fh
set cells ""
set area ""
set flops 0
foreach line [split $stat "\n"] {
  if {[regexp {^\s*([0-9]+)\s+\S+\s+cells\s*$} $line -> n]} { set cells $n }
  if {[regexp {Chip area for module '\\emilc_ctrl':\s+([0-9.]+)} $line -> a]} { set area $a }
  if {[regexp {^\s*([0-9]+)\s+\S+\s+sg13g2_(dfrbp|dfrbpq|sdfbbp|dfrbpq)_\S+\s*$} $line -> n]} {
    incr flops $n
  }
}
if {$cells eq "" || $area eq ""} { error "could not read the cell count or area from stat" }
puts "latches = 0"
puts "flops = $flops"
puts "cells = $cells"
puts "area_um2 = $area"
