# Flow: set_dont_touch on the synchronisers' flops stopped global placement (RSZ-3006)

**What failed.** The first run of the controller's stock OpenROAD flow (`make -f
$FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk`, ihp-sg13g2, 2026-12-20) stopped in global
placement (3_3_place_gp) with `[ERROR RSZ-3006] Failed to insert buffer before loads for net
rst_clk_n`, after `[WARNING ODB-1211] InsertBufferBeforeLoads: Load pin
'u_main_cnt.u_gray_sync.q_o[8]$_DFF_PN0_/RESET_B' is dont_touch`.

**Cause.** flow/constraint.sdc put set_dont_touch on both flops of every two-flop synchroniser
(the Gray buses' and the reset synchronisers'), to keep the repair from changing them. Their
reset pins hang on the clk-domain reset net rst_clk_n, which drives some 600 flops from one flop
and must be buffered into a tree (Liberty's fanout limit is 8): the timing-driven placer's repair
cannot put a buffer in front of a dont_touch pin, and the flow stops.

**Fix.** No set_dont_touch: the synchronisers' stages are kept together by a 1.0 ns set_max_delay
between the first and the second stage alone (flow/constraint.sdc, "synchronisers kept together"),
which the timing-driven placer and the repair honour, and the reset net is buffered by the flow's
repair_design.
