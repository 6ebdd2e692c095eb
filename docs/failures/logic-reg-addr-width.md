# Logic: the register port widened to 5 bits against the table of blocks

- What failed: the settings registers and the read-back (16 registers) were added at
  0x10..0x1F behind a fifth address bit (`AddrW = 5`), so `emilc_ctrl` had `reg_addr[4:0]`
  where the specification's table of blocks (Logic) fixes `reg_addr[3:0]`. The flow's
  constraints count 13 data inputs (the 4-bit address) and the C++ model masks the address with
  15, so the logic bench reached 0x0..0xF only and none of the new registers through the model
  (found in review of the merged register work, 2026-12-21).
- Cause: the new registers did not fit in the 16 addresses of the planned map, all in use, and
  the port was widened instead of the map being extended inside the fixed port.
- Fix: `reg_addr[3:0]` again; a page field in CTRL[7:6] (CTRL at 0x0 on every page, page 0 at
  reset with the former 0x0..0xF unchanged, page 1 the eight settings at 0x1..0x8, page 2 the
  eight read-back registers at 0x1..0x8, the rest read 0). The page is written with the mode
  bits (a CTRL write with bit 0 clear); a start (bit 0 set) keeps the page as it keeps the mode
  bits. Checked: `tests/rtl/regs_tb.sv` case pages and the settings and read-back benches through
  the page (`make rtl-test`, 2026-12-21, all pass, every planted patch caught); the logic bench's
  case settings_page reaches the settings through the model with the 4-bit mask (LOCKK 4 locks
  10.24 us sooner than LOCKK 8 at tt, slow and fast; `signoff sim signoff/emilc.toml logic`,
  2026-12-21). `make synth`: 733 flops, the page field's 2 more than the 5-bit port's 731.
  On the RTL with `tests/faults/logic_settings_unwired.patch` that case fails at each file
  (LOCKK 4 locks 0.00 us sooner, MCNT reads 0; a bench of that case alone, 2026-12-21).
