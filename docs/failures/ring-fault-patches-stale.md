# Ring fault patches: stale after the fine DAC's schematic changed, and a check that saw nothing

- What failed: after the ring's vdl decoupling became an lv NMOS gate in the schematic (Ring DAC
  commit a5bbf9d, 2026-12-21), `git apply --check` refused two of the three ring fault patches on
  the tree: tests/faults/ring_band_switch_length.patch (its context lines held `ib` where the DAC
  lines now read `gd`, and its slip was written `l={ld}`, which had become 4 um) and
  tests/faults/ring_band6_decoder.patch (its layout hunk's context named a table the layout
  script no longer has). The fault check of the sign-off cannot run a patch that does not apply.
- A second failure while checking: a clean copy of the tree extracted under the worktree's own
  build/ folder is inside that worktree's repository, and `git apply` run there applies only
  paths under the current folder and skips the rest without an error: `git apply --check`
  printed nothing (passed) and the patched layout was the unpatched one, so the first LVS of the
  bit-6-driver fault failed (the layout's bit 6 drivers at 4u / 8u, the patch's schematic at
  0.5u / 1u) though the patch was right.
- Cause: (1) the patches carry context lines and sizes of the tree they were written on; a
  parameter used as a literal length (`{ld}` for 1 um) changes meaning when that parameter is
  resized. (2) git's rule for a subfolder of a repository.
- Fix: (1) the band-switch slip is written as the literal length `l=1u` in the schematic and
  `LB = 1.0` in the layout script; both patches regenerated on the present tree; each of the
  three ring fault patches checked on a clean copy: `git apply --check`, then `layout/ring.py`
  and `signoff run signoff/ring.toml --only drc,lvs` on the patched copy (DRC clean, LVS
  matched), and for the band-switch slip the unpatched layout against the patched schematic
  (LVS fails on xs1p0.. at L=1 against 0.45, as it must). (2) every clean copy is made its own
  repository (`git init` and one commit) before `git apply`, so that no path is skipped.
