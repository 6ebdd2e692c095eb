# bgr bench: a .dc temp sweep after a transient gave a false solution

**What failed.** In benches/blocks/bgr_tb.sp the `.dc temp 0 105 5` sweep, run after the start-up
`tran`, printed vbg = 1.64 V at 0 C and 1.53 V at 105 C (ib0 69 uA). An `op` run after the same
transient gave the correct 1.200 V, and so did the same sweep run before any transient.

**Cause.** A simulator state left by `tran` (with or without `uic`) in this ngspice with these
models: the same sweep after `tran` and a `reset` is correct. Not a second operating point of the
circuit (the start-up transient and every `op` land on 1.200 V).

**Fix.** The bench runs the temperature sweep before the transient (the transient is last). A
`reset` before a later DC sweep would also do.
