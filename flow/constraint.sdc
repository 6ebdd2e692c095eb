# constraint.sdc: timing constraints of emilc_ctrl (the controller) for the stock OpenROAD flow
# and for flow/report.tcl. Units: ns and pF (sg13g2_stdcell's Liberty).
#
# Read in three places: by the flow before the clock tree (ideal clocks), again by
# flow/post_cts.tcl with ::clock_tree_built set (clocks propagated, port budgets from the mean
# clock arrival at the registers), and by flow/report.tcl on the final layout.

# ---- clocks ----
# clk: ref/2 = 100 MHz, the clock of the sequencer, the register block and the counters' read side.
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]

# ckm, ckr: main and replica ring/32, asynchronous to clk and to each other. Timed at their
# fastest with a margin. The tune bench's highest frequency (band 7, fine 127) at the fast corner
# (ff, res/cap/hbt bcs, vdd 1.26 V, vddh 2.625 V, 0 C), the cascoded ring, extracted ring and
# injector, schematic otherwise: 4.8258 GHz (signoff sim signoff/emilc.toml tune --corner fast on
# 8eb280a, 2026-12-21) and 4.8253 GHz (the CI rehearsal of a1a2420, 2026-12-21); ring/32 =
# 150.8 MHz, a period of 6.631 ns. The period is that frequency raised by 5 %, rounded down:
# 32 / (1.05 x 4.8258 GHz) = 6.315 ns, so 6.3 ns (5.3 % over 4.8258 GHz).
# What the 5 % is for, which the tune bench's corner does not hold:
# - Not temperature or supply: the corner is already the specification's fastest operating
#   point (0 C its coldest, both supplies 5 % high). The cascoded ring at fast slows as it warms
#   (-1.28 % over 0 to 105 C, the model bench's coefficients in the CI rehearsal of a1a2420), and
#   vddh +5 % is in the corner (some +0.14 % on the ring before the cascodes: kvddh 1.1e-2 / V in
#   the model bench's parameter file at fast of the CI rehearsal of 946e6a0; not measured on the
#   cascoded ring).
# - The bias: the same drawn ring alone, its ib pin fed by an ideal current (bench ringx of
#   signoff/ring.toml: signoff run signoff/ring.toml on 590ff5f, 2026-12-22, extracted), runs
#   4.8833 GHz at fast, 1.2 % above the tune bench's ring on the bandgap's mirrors: a spread of
#   the bias reference moves the top frequency by about that much.
# - Mismatch: the kit's mismatch sections are not in the corner, and the replica's top codes are
#   never trimmed; the spread of a ring's frequency at band 7 fine 127 is not measured.
# - The extraction is capacitance only: wire resistance would slow the ring, so that part errs
#   on the fast side and needs no margin.
# So 5 % is a judgement over these (1.2 % measured for the bias, the mismatch not measured), not
# a measured bound. The flow bench prints the period as ring_period_ns (ckm's and ckr's, read back
# from the constraints as the timer held them), and the goal ring_clock_period_margin_ns of
# signoff/emilc.toml fails the sign-off when it is looser than 32 / (1.05 x the tune bench's
# greatest fmax over the corners) of the same run.
set ring_period 6.3
create_clock -name ckm -period $ring_period [get_ports ckm]
create_clock -name ckr -period $ring_period [get_ports ckr]

# ---- clock uncertainty ----
# Every clock gets an uncertainty for setup and one for hold, in ns:
# - ckm, ckr, setup: the ring's jitter over one period. Integrated rms jitter at a spine tap,
#   10 kHz to 100 MHz, an estimate from the jitter bench on the extracted ring (CI rehearsal of
#   3e4ef7a, 2026-12-20): 1.98 / 2.27 / 1.50 ps at tt / slow / fast (the cascoded ring: 1.667 and
#   1.387 ps at tt and fast in the CI rehearsal of a1a2420, 2.108 ps at slow by `signoff sim
#   signoff/emilc.toml jitter --corner slow` on a4018a5, extracted); taken as 2.3 ps rms (the
#   largest, rounded up) for the ring/32 clocks too. A period has two edges, each taken at 7 rms
#   (a Gaussian's 1e-12 tail), so 14 x 2.3 ps = 32.2 ps, plus a margin of 50 ps for what that
#   figure does not hold: the TSPC dividers' own jitter, supply noise in
#   this block's tree, and the replica ring's accumulated jitter over a ring/32 period (it runs
#   free; not measured): 82.2 ps.
# - clk, setup: the reference's own jitter. The jitter bench's reference floor is -150 dBc/Hz
#   flat over 10 kHz to 100 MHz, 0.356 ps rms at 200 MHz (tests of meas/noise.py, known answer);
#   taken as 1.0 ps rms at this block's clk pin (the ref/2 divider and its buffer lie outside the
#   block), 14 x 1.0 ps = 14 ps, plus the same 50 ps margin: 64 ps.
# - every clock, hold: launch and capture are the same edge, so the source's period jitter does
#   not enter; what does is the jitter between branches of the tree (supply noise on different
#   buffers), which is the 50 ps margin alone.
set jitter_peak_per_period 14.0
set clock_margin 0.050
set ring_jitter_rms 0.0023
set ref_jitter_rms 0.0010
set ring_setup_uncertainty [expr {$jitter_peak_per_period * $ring_jitter_rms + $clock_margin}]
set ref_setup_uncertainty [expr {$jitter_peak_per_period * $ref_jitter_rms + $clock_margin}]
set_clock_uncertainty -setup $ring_setup_uncertainty [get_clocks {ckm ckr}]
set_clock_uncertainty -setup $ref_setup_uncertainty [get_clocks clk]
set_clock_uncertainty -hold $clock_margin [get_clocks {clk ckm ckr}]

# Once the tree is built (flow/post_cts.tcl, flow/report.tcl), every clock is propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# The flops among the cells whose names match a pattern (synthesis names tie cells after the
# flop whose constant input they drive, such as u_clk_rst_sync.sync_q1$_DFF_PN0__1).
proc emilc_flops {pattern} {
  set flops {}
  foreach cell [get_cells $pattern] {
    if {[string match sg13g2_df* [get_property $cell ref_name]]} { lappend flops $cell }
  }
  return $flops
}

# ---- crossings ----
# The only paths between the clock domains are the two Gray-code buses (rtl/emilc_gray_cnt.sv in
# each ring domain, sampled by the two-flop synchroniser rtl/emilc_sync2.sv in clk, inside
# rtl/emilc_freq_cnt.sv). No set_clock_groups -asynchronous and no full false path between the
# domains: OpenSTA drops every path between asynchronous groups, a max delay included, and the
# Gray code needs a bound. Each bus gets a data-path bound under one period of its source clock
# (set_max_delay -ignore_clock_latency, OpenSTA's form of -datapath_only): its bits then reach
# the first synchroniser stage less than one ring/32 period apart, so a sample is never a mix of
# two counts. Hold between asynchronous clocks has no meaning: removed on these paths alone.
set gray_max_delay [expr {0.9 * $ring_period}]
set gray_sync1_d {}
foreach {src cnt} {ckm u_main_cnt ckr u_repl_cnt} {
  set sync1_d [get_pins ${cnt}.u_gray_sync.sync_q1*/D]
  if {[llength $sync1_d] != 13} {
    error "constraint.sdc: expected 13 first-stage synchroniser D pins of $cnt, found [llength $sync1_d]"
  }
  # Gray bus of the ring counter $cnt into clk: bounded under one $src period.
  set_max_delay $gray_max_delay -ignore_clock_latency -from [get_clocks $src] -to $sync1_d
  # No hold check across the asynchronous crossing (the bound above stays).
  set_false_path -hold -from [get_clocks $src] -to $sync1_d
  lappend gray_sync1_d {*}$sync1_d
}
# The Gray buses' paths in a path group of their own (gray_bus), so that their slack against
# the bound is reported apart from the logic's (flow/report.tcl, meas/flow_reports.py).
group_path -name gray_bus -from [get_clocks {ckm ckr}] -to $gray_sync1_d

# ---- synchronisers kept together ----
# Each two-flop synchroniser (the Gray buses' and the three reset synchronisers, rtl/emilc_sync2.sv,
# rtl/emilc_rst_sync.sv) gets its first stage's whole clock period to settle only if the wire to
# the second stage is short: a max delay of 1.0 ns between the stages keeps the timing-driven
# placer and the repair from spreading them. (OpenROAD has no placement group that the flow's
# placer honours from an SDC; set_dont_touch on the flops stops the buffering of their reset net,
# RSZ-3006, docs/failures/flow-dont-touch.md.)
set sync_pairs {
  u_main_cnt.u_gray_sync.sync_q1*    u_main_cnt.u_gray_sync.q_o*
  u_repl_cnt.u_gray_sync.sync_q1*    u_repl_cnt.u_gray_sync.q_o*
  u_clk_rst_sync.sync_q1*            u_clk_rst_sync.rst_no*
  u_main_cnt.u_ring_rst_sync.sync_q1* u_main_cnt.u_ring_rst_sync.rst_no*
  u_repl_cnt.u_ring_rst_sync.sync_q1* u_repl_cnt.u_ring_rst_sync.rst_no*
}
set sync_first_cells {}
set sync_second_d {}
foreach {first second} $sync_pairs {
  set first_cells [emilc_flops $first]
  set second_d [get_pins -of_objects [emilc_flops $second] -filter "name == D"]
  if {[llength $first_cells] == 0 || [llength $first_cells] != [llength $second_d]} {
    error "constraint.sdc: synchroniser $first -> $second: [llength $first_cells] first stages, [llength $second_d] second stages"
  }
  # Synchroniser stage 1 to stage 2: short wire, so the first stage keeps its settling time.
  set_max_delay 1.0 -from $first_cells -to $second_d
  lappend sync_first_cells {*}$first_cells
  lappend sync_second_d {*}$second_d
}
# The pairs in a path group of their own (sync_pairs): their setup slack is the slack against
# the 1.0 ns bound, reported apart from the logic's (a path from one pair's first stage to
# another pair's second stage does not exist, so one -from/-to list holds the five pairs).
group_path -name sync_pairs -from $sync_first_cells -to $sync_second_d

# ---- reset ----
# rst_n is asynchronous. It reaches only the asynchronous reset pins of the three reset
# synchronisers (u_clk_rst_sync in clk, u_ring_rst_sync in ckm and in ckr): it asserts them at any
# time by design, and its release is taken again on each domain's own clock by those two flops,
# so no clock edge of the raw rst_n has a meaning. That input alone is a false path, with a check
# that it reaches nothing else. The synchronised resets (each rst_no flop to its domain's reset
# pins, the 677 flops of clk in make synth's netlist (2026-12-21) through the buffer tree that repair_design
# builds) keep their recovery and removal checks: no exception names them.
set rst_sync_cells [emilc_flops {u_clk_rst_sync.* u_main_cnt.u_ring_rst_sync.* u_repl_cnt.u_ring_rst_sync.*}]
if {[llength $rst_sync_cells] != 6} {
  error "constraint.sdc: expected the 6 flops of the three reset synchronisers, found [llength $rst_sync_cells]"
}
# Raw asynchronous reset into the synchronisers' reset pins: re-timed there (see above).
set_false_path -from [get_ports rst_n]

# ---- ports ----
# The register port (reg_we, reg_addr, reg_wdata in; reg_rdata out) and the codes and flags
# (cm, fm, cr, fr, inj_en, locked, lol, cal_fail, ready) are all clk-domain: each side of the
# boundary gets 20 % of the period (2.0 ns), the rest of the period being the wire and the
# neighbour's logic outside; the minimum delays are 0 (the earliest that outside flops can
# change or sample after their own clock edge), which gives every port a hold check. Budgets
# count from the mean clock arrival at this block's registers (/opt/signoff/sdc.tcl: -clock clk
# before the tree, plus a -reference_pin per corner after it).
set io_pct 0.20
set io_delay [expr {$io_pct * $clk_period}]
set data_inputs [get_ports {reg_we reg_addr* reg_wdata*}]
set data_outputs [get_ports {reg_rdata* cm* fm* cr* fr* inj_en locked lol cal_fail ready}]
if {[llength $data_inputs] != 13 || [llength $data_outputs] != 33} {
  error "constraint.sdc: expected 13 data inputs and 33 outputs, found [llength $data_inputs] and [llength $data_outputs]"
}
# Drivers and loads before the budgets (the arrival is measured with them set): a sg13g2_buf_4
# drives each input (clocks too), and each output drives 10 fF.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# Timing derate: 5 % early and late on cells and nets, at both corners (the specification's
# slack rows count with it). flow/report.tcl reads it back from the timer.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max $io_delay $data_inputs
set_input_delay {*}$outside -min 0.0 $data_inputs
set_output_delay {*}$outside -max $io_delay $data_outputs
set_output_delay {*}$outside -min 0.0 $data_outputs
