# bgr bench: noise vectors and op values lost between ngspice plots

**What failed.** In benches/blocks/bgr_tb.sp the noise figures came out empty: `setplot noise1`
failed ("no such plot") and `let` lines using values from the `op` plot failed after later
analyses.

**Cause.** ngspice numbers plots per analysis type across the run (after two DC sweeps the noise
plots were noise2 and noise3), and a vector made with `let` belongs to the plot that was current.

**Fix.** After `noise`, keep `$curplot` (the integrated plot) and `setplot previous` for the
spectrum; carry op values to later analyses in `set` variables instead of vectors.
