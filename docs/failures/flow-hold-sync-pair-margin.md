# Flow: hold repair short of its 50 ps aim on a synchroniser pair once the clocks had uncertainty

**What failed.** With a clock uncertainty on every clock (flow/constraint.sdc, "clock
uncertainty": 50 ps for hold on clk, ckm and ckr), the stock flow's hold repair stopped short of
its aim (HOLD_SLACK_MARGIN = 0.05 ns) on the second stage of a Gray-code synchroniser,
`u_repl_cnt.u_gray_sync.q_o[3]`: `[WARNING RSZ-0064] Unable to repair all hold checks within
margin` after clock-tree synthesis (4 hold buffers put in elsewhere, 0.015 ns left there) and
after global routing (0.020 ns, no buffer). Run: `signoff sim signoff/emilc.toml flow --out
build/flow1` at 1f3c3a0, 2026-12-21 (logs 4_1_cts.log, 5_1_grt.log).

**Figures.** OpenSTA on the routed layout with the flow's extraction, each corner's Liberty alone,
5 % derate (same run): hold slack of the synchroniser pairs (path group sync_pairs) 0.0185 ns at
fast, 0.1216 ns at slow; the logic's own hold 0.0565 ns at fast. Rows flow_hold_fast and
flow_sync_hold_fast (at least 0) are met, with 18.5 ps to spare. Before the uncertainty, the
rehearsal of 946e6a0 had 0.0680 ns at fast in the same place.

**Cause.** Not found. The pair's first stage drives its second stage over a short wire, which
the 1.0 ns max delay between the stages keeps short; the repair put no buffer on that path. That
it refuses because a buffer there would cost the pair's setup against the 1.0 ns bound (0.3957 ns
left at slow) is a guess, not checked.

**Fix.** None yet: the rows are met and no number was eased. Next to try, in the flow alone: a
hold repair pass with a larger -hold_margin on the sync_pairs end points, or a delay cell placed
between the stages, each judged against the pair's 1.0 ns setup bound at slow.
