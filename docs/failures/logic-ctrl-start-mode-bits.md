# Logic: a CTRL.start written as 0x01 turned tracking off

- What failed: CTRL.start shared its register with manual, man_inj_en and track_en, and a write
  set all four bits, so a start written as 0x01 also wrote track_en = 0 and the tracking stayed
  off after the new calibration, with nothing to say so (found in review of the landed RTL,
  2026-12-21).
- Cause: the register block decoded a CTRL write into all four bits at once.
- Fix: a CTRL write with bit 0 set is a start and nothing else; bits [3:1] keep their values. A
  write with bit 0 clear writes them. `tests/rtl/regs_tb.sv` case ctrl_start (starts written as
  0x01, 0x07 and 0x09: the mode bits stay) fails on the former decode
  (`tests/faults/logic_ctrl_start_writes_mode.patch`) and passes on the repair; the logic
  bench's register case now expects a start to leave the mode bits.
