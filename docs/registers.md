# EMILC controller: ports, register map and start-up sequence

The controller `emilc_ctrl` (SystemVerilog, `rtl/`, file list `rtl/emilc_ctrl.f`) calibrates the
two rings, turns injection on, detects lock and loss of lock, and tracks drift through the replica.
This page is the datasheet's description of it. Every figure marked *(RTL bench)* comes from the
RTL simulated in Icarus 13 around the behavioural ring models of `tests/rtl/seq_tb.sv`,
`tests/rtl/lock_cases_tb.sv` and `tests/rtl/faults_tb.sv` (`make rtl-test`, 2026-12-19 to
2026-12-21); every figure marked *(logic bench)* from the Verilated RTL closed around the
project's C++ loop model on the committed parameter files
`tests/cases/model_params_{tt,slow,fast}.txt` (`make logic-bench`, 2026-12-20 and 2026-12-21);
none is from transistors.

The sequencer is `emilc_seq` (`rtl/emilc_seq.sv`: the states, the windows, the codes and the
flags); the band and fine searches and the verification's correction are `emilc_search`
(`rtl/emilc_search.sv`), lock and loss-of-lock detection `emilc_lock_det`
(`rtl/emilc_lock_det.sv`), drift tracking `emilc_track` (`rtl/emilc_track.sv`), each with its own
unit bench (`tests/rtl/search_tb.sv`, `tests/rtl/lock_det_tb.sv`, `tests/rtl/track_tb.sv`).

## Clocks and reset

| signal | what it is |
|---|---|
| `clk` | ref/2 = 100 MHz (10 ns, two reference periods): the clock of the sequencer and the registers |
| `ckm`, `ckr` | main and replica ring/32 (75..100 MHz for a 2.4..3.2 GHz ring), free and asynchronous to `clk` |
| `rst_n` | asynchronous reset, active low |

Each ring/32 clock drives only a free-running 13-bit Gray-code counter and that counter's own reset
synchroniser. The Gray word reaches `clk` through a two-flop synchroniser (`emilc_sync2`), is
turned into binary there, and a window's count is the difference of two samples modulo 2^13 (the
largest count, a 2048-cycle window at the 4.4 GHz that a block may see, is 2816). `rst_n` resets
every flop at once, also with a stopped clock; each domain leaves reset two of its own clock edges
after `rst_n` rises.

**A Gray word taken mid-change.** The Gray code keeps a sample to the old or the new count only
when the bits of one count reach the first synchroniser stage less than one ring/32 period
apart; the RTL's benches run at zero delay, and on the chip the bound is the flow's (a maximum
delay of 5.67 ns on each bus bit from its ring/32 clock, 0.9 of the 6.3 ns timed period; 6.3 ns
of 7.0 ns before the ring clocks were timed at the cascoded ring's fastest).
*(RTL bench)* `tests/rtl/gray_skew_tb.sv` (`make rtl-test`, 2026-12-21) holds bit 1 of the
main's bus and bit 0 of the replica's 6.3 ns late at the first stage, through a cold start and
40 replica windows after lock at N = 16: of 90622 samples, 972 (main) and 28595 (replica) took
the word before the last change and none a mix of two counts; every main window from LockDet
on counted 256 +-1 (328 windows) and every replica window within 2 of f x 20.48 us / 32 (41);
it locked 8702 cycles after reset at codes 4/67 4/61 with FLAGS 0x00, TRKCNT 0 and no code
step, as the same run at zero delay did. A locked main keeps one phase to `clk`, so its late
bit is caught mostly during the searches. With the counters crossing in binary (the planted
patch `tests/faults/logic_binary_crossing.patch`), 1947 main and 28593 replica samples were a
mix of two counts and 6 of 41 replica windows were 2 or more off; the zero-delay benches do not
see it.

## Ports

| port | dir | width | function |
|---|---|---|---|
| `clk`, `rst_n`, `ckm`, `ckr` | in | 1 | see above |
| `reg_we` | in | 1 | write `reg_wdata` into the register at `reg_addr` at this `clk` edge |
| `reg_addr` | in | 4 | register address (write and read) on the page set in CTRL[7:6] (CTRL itself at 0x0 on every page; see Register map) |
| `reg_wdata` | in | 8 | write data |
| `reg_rdata` | out | 8 | read data: the register at `reg_addr`, registered (see below) |
| `cm`, `cr` | out | 3 | band code of the main and the replica ring (0 lowest, 7 highest) |
| `fm`, `fr` | out | 7 | fine code of the main and the replica ring (0 lowest, 127 highest) |
| `inj_en` | out | 1 | injection on (the pulse generator's `en`) |
| `locked` | out | 1 | the main ring is locked (lock detection passed, no loss since) |
| `lol` | out | 1 | loss of lock: set when a locked ring loses lock, cleared at the next lock, by CTRL.start or manual mode |
| `cal_fail` | out | 1 | calibration failed; injection off; held until CTRL.start |
| `ready` | out | 1 | calibration done and injection on (lock detection running or passed) |

Every output is a flop in the `clk` domain. **In reset** (`rst_n` low) every output holds its reset
value: `reg_rdata` 0, `cm` = `cr` = 4 and `fm` = `fr` = 64 (the band search's start), `inj_en`,
`locked`, `lol`, `cal_fail` and `ready` 0; the reset test (`make reset-test`) fails on any of them
unknown or at another value, and on any flop of the design (each variable that an `always_ff`
assigns, 131 of them, listed from the RTL by `tests/rtl/reset_flops.py`) holding an unknown bit
in reset or while running. **Read timing:** `reg_rdata` takes the read mux of
the page and `reg_addr` at every `clk` edge, so the data of an address appears one `clk` edge after the address
is presented (a read is: set `reg_addr`, one `clk` edge, take `reg_rdata`). This keeps the output
known during reset whatever the inputs do, and leaves no combinational path from `reg_addr` to
`reg_rdata`. A write takes effect at the `clk` edge where `reg_we` is high.

## Register map

`reg_addr` is 4 bits, as the specification's table of blocks gives the controller's port; the 16
addresses of page 0 are the map planned for the controller, and the sequence's settings and the
read-back are reached through a **page** field, CTRL[7:6]:

| page (CTRL[7:6]) | 0x0 | 0x1..0x8 | 0x9..0xF |
|---|---|---|---|
| 0 (reset) | CTRL | NDIV .. FM, as below | CR .. LOLCFG, as below |
| 1 settings | CTRL | LOCKK, LOCKTRY, LOCKTHR, WAIT, WINCFG, TRKMGN, TRKFAST, TRKQUIET | read 0, writes ignored |
| 2 read-back | CTRL | MCNT_LO, MCNT_HI, RCNT_LO, RCNT_HI, MD32, RD32, HSTEP_LO, HSTEP_HI (read-only) | read 0, writes ignored |
| 3 | CTRL | read 0, writes ignored | read 0, writes ignored |

**Reaching a page.** CTRL sits at 0x0 on every page, so the page can always be set back. The
page is written with the same rule as the mode bits: a CTRL write with bit 0 clear writes bits
[3:1] and the page [7:6] together; a write with bit 0 set is a start and nothing else (the mode
bits and the page keep their values). Software sets a page by reading CTRL and writing it back
with bit 0 clear, its mode bits as read and the page in [7:6] (for example, with tracking on
and automatic mode: 0x48 for page 1, 0x88 for page 2, 0x08 for page 0 again). The page is 0 at
reset, so software that never writes CTRL[7:6] sees page 0's map alone, exactly as before the
pages; every start (CTRL.start, the autostart after reset, the restart after a loss of lock)
leaves the page as it is. A read of a register on page 1 or 2 is: set the page, set `reg_addr`,
one `clk` edge, take `reg_rdata`.

**Page 0** (the page at reset):

| addr | name | access | bits | reset | function |
|---|---|---|---|---|---|
| 0x0 | CTRL | rw | [0] start | 0 | write 1: restart the whole sequence (N latched again, cal_fail, lol, lol_seen and FLAGS cleared); reads 0. A write with bit 0 set is a start and nothing else: bits [3:1] and [7:6] keep their values whatever the write holds there (a start written as 0x01 leaves tracking on and the page as it was). A write with bit 0 clear writes bits [3:1] and [7:6]. CTRL is at 0x0 on every page |
| | | | [1] manual | 0 | 1: codes and `inj_en` from the MAN registers and CTRL[2]; no calibration, no tracking, no lock detection. Writing 0 again restarts the sequence |
| | | | [2] man_inj_en | 0 | `inj_en` in manual mode |
| | | | [3] track_en | 1 | background drift tracking on |
| | | | [5:4] | 0 | read 0 |
| | | | [7:6] page | 0 | the page that addresses 0x1..0xF reach (0, 1, 2; 3 reads 0); written only by a write with bit 0 clear |
| 0x1 | NDIV | rw | [4:0] N | 16 | multiplication factor, latched at each start; outside 12..16 it raises cal_fail at that start |
| 0x2 | STATUS | ro | [0] ready, [1] locked, [2] lol_seen, [3] cal_fail, [7:4] state | 0 | lol_seen is sticky: set by a loss of lock, cleared by CTRL.start and reset; state as in the table below |
| 0x3 | MAN_CM | rw | [2:0] | 0 | manual main band |
| 0x4 | MAN_FM | rw | [6:0] | 64 | manual main fine code |
| 0x5 | MAN_CR | rw | [2:0] | 0 | manual replica band |
| 0x6 | MAN_FR | rw | [6:0] | 64 | manual replica fine code |
| 0x7 | CM | ro | [2:0] | 4 | main band applied now |
| 0x8 | FM | ro | [6:0] | 64 | main fine code applied now |
| 0x9 | CR | ro | [2:0] | 4 | replica band applied now |
| 0xA | FR | ro | [6:0] | 64 | replica fine code applied now |
| 0xB | OFFSET | ro | [7:0] | 0 | stored fm - fr after the fine search, two's complement (-127..127) |
| 0xC | LOLCNT | ro | [7:0] | 0 | loss-of-lock events, saturating at 255; cleared by reset only |
| 0xD | TRKCNT | ro | [7:0] | 0 | tracking steps applied to the main fine code, saturating at 255; cleared by reset only |
| 0xE | FLAGS | ro | [0] trk_fault | 0 | the tracking froze until the next calibration: it refused a replica window (off its target by more than target/64, 1.56 %, or a window in which the replica's counter stalled: a stopped, dead or glitching replica), or a second step in a row did not move the replica's count |
| | | | [1] trk_step | 0 | the tracking re-measured the fine step at a quiet reversal (see Drift tracking) |
| | | | [2] code_end | 0 | in LockDet or Locked a fine code (fm or fr) sat at 0 or 127, the end of its range: a drift further that way can no longer be followed, and the main will lose lock if it goes on (set before that loss) |
| | | | [3] lol_rep | 0 | a loss of lock came within T (LOLCFG.win) of the one before |
| | | | [4] trk_nomove | 0 | a tracking step did not move the replica's count and was undone (see Step check); alone (without trk_fault) it can also come from a working step that the counts' noise hid once |
| | | | [5] cal_step | 0 | the calibration failed (cal_fail) because a ring's fine step estimate was under N, a fine code that does not move its ring (see Sequence, Verify) |
| | | | [7:6] | 0 | read 0. Every FLAGS bit is sticky: set by its event, cleared by CTRL.start, leaving manual mode and reset (not by the restart after a loss of lock) |
| 0xF | LOLCFG | rw | [3:0] max | 4 | the count of losses of lock in a row of repeats (each within T of the one before) at which the sequence goes to Fail (cal_fail) instead of recalibrating; 1: every loss ends in Fail; 0: never (lol_rep is still set) |
| | | | [7:4] win | 7 | T = 1024 x 2^win `clk` cycles: 10.24 us x 2^win, 10.24 us .. 335.5 ms; 7: 1.31 ms |

**Page 1, the sequence's settings** (CTRL[7:6] = 1; 0x9..0xF read 0):

| addr | name | access | bits | reset | function |
|---|---|---|---|---|---|
| 0x1 | LOCKK | rw | [4:0] K | 8 | lock windows in a row with \|E\| <= LOCKTHR.band for lock (0 acts as 1). Each window costs 2.56 us of lock time; a ring that is not locked passes only when \|d\| < (band + 1) / (K x 16 N) |
| 0x2 | LOCKTRY | rw | [6:0] | 32 | lock windows (256 cycles each) of LockDet before Fail (0 acts as 1; under K the lock cannot be reached) |
| 0x3 | LOCKTHR | rw | [3:0] band | 1 | LockDet: a window with \|E\| <= band keeps the running count's reference |
| | | | [7:4] loss | 1 | Locked: \|E\| > loss is a loss of lock (flagged within ceil((loss + 1) / (16 N \|d\|)) windows of a slip) |
| 0x4 | WAIT | rw | [7:0] | 128 | clk cycles of the Wait state (1.28 us at reset; 0 acts as 1) |
| 0x5 | WINCFG | rw | [3:0] settle | 8 | clk cycles from a window's start to its opening, both counters (0 acts as 1; under 3 a window opens before a code change made at its start has passed the synchroniser's 3-cycle pipeline) |
| | | | [7:4] vtol | 7 | Verify's tolerance: either ring's count off its target by more than target >> vtol goes to Fail (7: target/128, 0.78 %) |
| 0x6 | TRKMGN | rw | [3:0] back | 2 | the tracking's step-back margin over H, in counts of S (2: 0.024 % at N = 16) |
| | | | [7:4] judge | 2 | the quiet reversal's margin, in counts of S: the step back is kept only when its deviation is smaller by more than this |
| 0x7 | TRKFAST | rw | [3:0] fast | 8 | the one-window rule's margin over 1.5 steps, in counts of S (two counts of one window) |
| | | | [7:4] refuse | 6 | a replica window further than target >> refuse from its target is refused and freezes the tracking (6: target/64, 1.56 %) |
| 0x8 | TRKQUIET | rw | [4:0] | 8 | windows without a step before a step whose reversal is judged (the fine step measured again) |

**Page 2, read-back** (CTRL[7:6] = 2, read-only; 0x9..0xF read 0):

| addr | name | access | bits | reset | function |
|---|---|---|---|---|---|
| 0x1 | MCNT_LO | ro | [7:0] | 0 | the main counter's last window count, bits [7:0]; reading it holds bits [12:8] for MCNT_HI |
| 0x2 | MCNT_HI | ro | [4:0] | 0 | bits [12:8] of the count held at the last read of MCNT_LO |
| 0x3 | RCNT_LO | ro | [7:0] | 0 | the replica counter's last window count, bits [7:0]; reading it holds bits [12:8] for RCNT_HI |
| 0x4 | RCNT_HI | ro | [4:0] | 0 | bits [12:8] of the count held at the last read of RCNT_LO |
| 0x5 | MD32 | ro | [7:0] | 0 | the main ring's fine step estimate d32 (the count difference of 32 codes in 512-cycle windows, saturated at 255) |
| 0x6 | RD32 | ro | [7:0] | 0 | the replica's fine step estimate d32 |
| 0x7 | HSTEP_LO | ro | [7:0] | 0 | the tracking's H (half the replica's fine step, in quarter counts of S), bits [7:0]; reading it holds bit 8 for HSTEP_HI |
| 0x8 | HSTEP_HI | ro | [0] | 0 | bit 8 of H held at the last read of HSTEP_LO |

Unused bits read 0; writes to read-only addresses and to unused bits are ignored. FLAGS (0xE) and
LOLCFG (0xF) were added to the map planned for the controller, and pages 1 and 2 after it;
page 0's addresses are unchanged. (The settings and the read-back were first placed at
0x10..0x1F behind a fifth address bit, which changed the port that the table of blocks fixes;
they moved to pages 1 and 2, the same registers, each whole, in the same order.)

**The settings (page 1, 0x1..0x8).** Their reset values are the constants with which the sequence was
designed and every figure on this page was measured; the figures hold at those values only. The
registers are for bring-up and characterisation: a ring whose lock range, pull-in or drift needs
another window count, threshold or margin can be run with it, and the figures re-measured. They
are read by the sequencer at every use (no latching at CTRL.start), so they are written before a
start. *(RTL bench)* `tests/rtl/settings_tb.sv` (`make rtl-test`, 2026-12-21), each from
CTRL.start at N = 16: at the reset values locked after 8701 cycles; LOCKK = 4: 1024 cycles
sooner; WAIT = 28: 100 sooner; WINCFG settle 4: 48 sooner (12 window starts before the lock
windows); WINCFG vtol 12 (0 counts): cal_fail 6641 cycles after the start, at the end of
Verify; a main held 0.5 % off: cal_fail 14845 cycles after the start with LOCKTRY 32, 8701
with 8 (6144, 24 windows, sooner); a main held 0.15 % off: no lock and cal_fail at LOCKTHR band
1, locked at band 4; a locked main pushed 0.1 % off: lol 6.0 windows after the push at LOCKTHR
loss 1, 35.0 at loss 8; TRKFAST refuse 12: FLAGS 0x01 four replica windows after lock, 0x00 at
6; TRKFAST fast 3 and TRKMGN back 5 gave the tracking's thresholds 3 H / 4 + 3 and H + 20
(read inside `emilc_track`). The quiet-reversal margin and TRKQUIET are checked for read-back
and for reaching `cfg_o` only (`tests/rtl/regs_tb.sv`), not for their effect. *(logic bench)*
case settings_page, through the page field with the 4-bit address as software reaches it: each
page-1 register read its reset value, and from CTRL.start the ring locked after 87.00 us at
LOCKK 8 and 76.76 us at LOCKK 4 (10.24 us, four lock windows, sooner) at each of the three
parameter files; page 2's MCNT read 256 +-1 after lock (`signoff sim signoff/emilc.toml logic`,
2026-12-21).

**Read-back (page 2, 0x1..0x8).** A 13-bit count or the 9-bit H is read low byte first: the `clk`
edge that takes the low byte into `reg_rdata` also holds the value's high bits, which the high
address reads, so the two bytes are of one value even when a window ends between the two reads
(a main window ends every 2.56 us in LockDet and Locked, a replica window every 20.48 us).
MCNT and RCNT are the counts of the last window of whatever length the sequence runs (256, 512
or 2048 cycles, STATUS[7:4] says which state). *(RTL bench)* `tests/rtl/settings_tb.sv` after
lock at N = 16: MCNT read 256 three times (the counter's count at the low read), RCNT 2047 (the
ring model's replica: 2046.9), MD32 31, RD32 34, HSTEP 34 (H = d32 at injection's start), each
equal to the register inside the design.

**LOLCFG's reset value.** A recovery from a loss of lock (band search to lock) takes 87 us, so a
ring that locks and slips again at once repeats within 0.1 to 0.2 ms (a main ring held 0.03 %
off: losses 0.16 ms apart in `tests/rtl/faults_tb.sv`); with T = 1.31 ms and max = 4 such a ring
ends in cal_fail within about 0.5 ms of its first loss, while losses more than 1.31 ms apart (an
occasional disturbance) each recover by themselves, for ever.

## Sequence

Window arithmetic: a window is W `clk` cycles (W x 10 ns); a ring at N x 200 MHz gives N x W / 16
ring/32 edges in it, so the target count is N x W / 16 (16 N at W = 256). Each window opens 8
`clk` cycles after its codes are applied (the synchroniser's 3-cycle pipeline, the ring's transient
after a band switch and the divider chain), and both samples of a window see the same pipeline
delay, so a window is exactly W cycles; its count is within +-1 of the true edge count.

| state (STATUS[7:4]) | what it does | windows |
|---|---|---|
| 0 Idle | one cycle after reset (autostart), after CTRL.start or leaving manual mode: latches N | |
| 1 Wait | rings start; codes at the search start (band 4, fine 64), injection off; N outside 12..16 goes to Fail | WAIT, 128 cycles (1.28 us) at reset |
| 2 Band | binary band search on the main count, cr = cm, fine codes 64, injection off: a trial band stays set when its count is at or under the target. The search ends at band b (the highest band at or under the target) and has measured b + 1 on the way; of b and b + 1 the one whose mid-scale count is nearer the target is chosen, so the fine search starts with the most fine range on either side (adjacent bands overlap by at least half a fine range) | 3 x 256 (one count 0.39..0.52 %) |
| 3 Fine | binary fine search of fm on the main ring (injection off) and of fr on the replica, at once, each on its own count; band unchanged. The counts of the first two trials (fine 64, then 32 or 96) give each ring's fine step (their difference over 32 codes) | 7 x 512 (0.20..0.26 % a count) |
| 4 Verify | one window at the searched codes c: either ring off its target by more than target/128 (WINCFG vtol 7; 0.78 %, inside the +-1 % lock range), or either ring's fine step estimate d32 under N (below), goes to Fail. Otherwise each ring's code moves to c + k, k in -3..+3 the largest whose frequency, predicted from this count error e and the ring's fine step L (e + k L), is not over the target; offset = fm - fr is stored, injection goes on | 1 x 2048 (0.05..0.07 % a count, under half the smallest fine LSB of 0.15 %) |
| 5 LockDet | injection on, `ready` = 1: the running count E (below) from the first window's start; whenever \|E\| > 1 its reference moves to that window's end. Locked after K = 8 windows in a row (LOCKK) with \|E\| <= 1 (LOCKTHR band); 32 windows (LOCKTRY) without that go to Fail | 256 each, back to back |
| 6 Locked | `locked` = 1; E goes on from the lock's reference, never reset: \|E\| > 1 is a loss of lock: `lol` = 1, lol_seen = 1, LOLCNT + 1, injection off, and the sequence restarts by itself at Band; a loss within T (LOLCFG.win) of the one before sets FLAGS[3], and the LOLCFG.max-th loss of such a row goes to Fail instead | 256 each, back to back |
| 7 Fail | `cal_fail` = 1, injection off, `locked` = `ready` = 0, codes left where the search ended; held until CTRL.start | |
| 8 Manual | codes from MAN_*, `inj_en` from CTRL[2] | |

**Calibration failure** (state 7) is raised when N is outside 12..16, when after the searches the
main or the replica count misses its target by more than target/128 (a target above the top of
band 7 or under the bottom of band 0, where the search runs into fine 127 or 0, or a dead ring),
when a ring's fine step estimate is under N (FLAGS[5]), when injection does not bring lock within
32 lock windows (81.92 us), or at the LOLCFG.max-th loss of lock of a row of repeats (FLAGS[3]).

**The fine step estimate's floor.** d32 is the count difference of the first two fine trials,
32 codes apart, in 512-cycle windows whose target is 32 N counts. The smallest fine LSB that a
ring has is 0.15 % (the ring's specification allows at most 0.3 %), so a working fine code gives
d32 >= 32 x 0.0015 x 32 N - 2 = 1.536 N - 2 counts (the 2 for the two counts' +-1): 16.4 at
N = 12, 22.6 at N = 16. A fine code that moves nothing gives 0 +- 2 (a negative difference is
taken as 0). Verify fails when either ring's d32 is under N, a step under 1/1024 (0.098 %) a
code, two thirds of the smallest LSB: such an estimate would give the tracking a half step H
of 0 to 2 counts (every count's noise a step) and the correction its largest move for any
error. *(RTL bench)* `tests/rtl/search_tb.sv`: a main or a replica fine LSB of 0, 0.05 and
0.06 % sets the failure at N = 12 and 16, one of 0.15, 0.2 and 0.3 % does not;
`tests/rtl/faults_tb.sv` (case dead_fine_step): a replica whose fine code moves nothing, 0.3 %
over its target, gives cal_fail 6641 `clk` cycles after CTRL.start with FLAGS 0x20 (the RTL of
commit 7cc673d locked, and its tracking took fr to 0 within 100 replica windows, fm 67, the main
still locked) (`make rtl-test`, 2026-12-21). *(logic bench)* the replica held at 1.003 times the
target from reset: cal_fail 66.42 us after reset release, FLAGS 0x20, at each of the three
parameter files (with 7cc673d it locked at 87.02 us).

**Fine search precision.** A binary search keeps a trial bit when the trial's count is not over
the target; a count is known to +-1, 0.20..0.26 % in a 512-cycle window, more than the fine LSB of
0.15..0.3 %, so a trial within a count of the target may be decided wrongly, and the bits after it
cannot undo that: the search may end a code or two off the largest code under the target. The
Verify window (2048 cycles, a count 0.05..0.07 %) measures the searched code's error e, and the
first two trials, 32 codes apart, give the ring's own fine step L; the code kept is c + k with
the largest k in -3..+3 for which e + k L is not over the target. A count error of +-1 there is
under half the smallest fine step, so each ring ends at its nearest code or at the one under it,
and the stored offset is within one code of the difference of the two rings' nearest codes.

**Drift tracking** (states 5 and 6, CTRL.track_en = 1; `emilc_track`): the replica is counted
all the time in back-to-back 2048-cycle windows (20.48 us, 0.05 % a count). The rings are
identical and see the same die, so the replica's drift is the main's: the tracking holds the
replica at the frequency that the calibration left it at, and the main with it at fr + offset.
The sum S of the last four counts (8192 cycles) is known to one count (0.012 % at N = 16); the
first S after injection goes on is the reference cref, and S - cref is the rings' drift since
then less the steps taken. With H half the replica's fine step in counts of S (at the start its
fine search's estimate: a quarter of the count difference of 32 codes in 512-cycle windows), fr
moves one LSB when

- |S - cref| > H max(1/4, 1 - 5 / n), for a step in the direction of the last one, n the larger
  of the windows between the last two steps in that direction and the windows since the last
  step (S is 2.5 windows late on average, and a drift of a step each n windows moves 2.5 / n of
  a step in that time; n grows again once a drift slows down or stops, so a fast drift's small
  threshold does not stay armed after it, and the share never falls under 1/4, so that no count's
  noise moves the code); H when there is no such pair of steps or no step yet;
- |S - cref| > H + 2 counts (0.024 %) for a step back, a margin that the next step cannot
  undo (the difference of two sums is under 2 counts);
- one window alone is further off than 1.5 steps: a step each window, for drifts faster than a
  step each four windows (S is taken afresh from four windows at the new code after each step).

**Quiet reversal: the fine step measured again.** The estimate H comes from one pair of codes,
32 apart at mid-scale, and a ring's real step at its code can be larger (the tuning's bow, a
DAC's own error): with a real step 25 % or more over 2 H, both neighbours of the calibrated
frequency can sit beyond the thresholds and the codes toggle with no drift. So when the first
full S after a step that the sum rule took after 8 or more windows without a step calls for the
step back, the two codes have been measured a few windows apart with no drift to speak of: their
deviations add up to the real step, H becomes half of it (held within 0.5 .. 2 times the
calibration's estimate), FLAGS[1] is set, and the code kept is the one of the two with the
smaller deviation (the step back is taken only when it is smaller by more than 2 counts of S).
A step back taken at the first full S after a step counts as quiet too, so that a second reversal
right after it is judged again from two sums that each hold one code's windows only (after a
sudden change the first step's sum can hold windows from before it). The step is not measured at
steps in one direction: there the drift between the two sums would bias it.

**Refused windows.** A replica window further than target/64 (1.56 %; 32 counts at N = 16) from
its target cannot come from a drift that the tracking has followed: the replica is held within a
step of its calibrated frequency, itself within 0.78 % of the target (Verify), and a drift that
large in one window would have taken the main out of its +-1 % lock range anyway. Such a window
(a stopped, dead or glitching replica) freezes the tracking: no more steps, fr and fm stay where
they are, and FLAGS[0] is set; the next calibration (a loss of lock's restart, CTRL.start)
unfreezes it, and a dead replica then ends in Fail at Verify.

**Short windows.** The replica's counter raises a stall when its synchronised count has not
changed for 4 `clk` cycles (40 ns without a ring/32 edge: a ring under 0.8 GHz, that is a
stopped one; a running ring/32 clock of 50 MHz or more changes it at least every second or third
cycle). A window in which the stall rose is refused like an implausible one (freeze, FLAGS[0]),
whatever its count, and a stall in the two cycles after a window's end, while its step is
decided, freezes the tracking and applies nothing. A replica that stops 4 or more cycles before
a window's end is thus seen before that window's step; one that stops later leaves that window
short by under 1.5 counts (the synchroniser's 3-cycle pipeline still carries its last edges),
less than the one-window rule needs, and the next window is refused.

**Step check.** A step is kept only when the next window shows that it moved the replica's count.
With c1 = H / 8 the count one code moves in a 2048-cycle window (4.1 counts at N = 16 and a 0.2 %
LSB), the step is kept when the count of the window after it differs from that of the window
that called for it by at least c1 / 2 in the step's direction, or, when the two windows before
the step were at one code, by at least c1 / 2 after their difference (the drift a window) is
taken out. Otherwise the step is undone (fr back, fm with it) and FLAGS[4] is set; the next step
waits until two windows at the code give the check the drift, and a second undone step in a row
freezes the tracking (FLAGS[0]). A count's error is the difference of two sample phases, so the
difference of two consecutive counts is off by less than 2: at c1 = 4.1 a code that moves nothing
(0 +- 2, less the drift that called for the step) and a working one (c1 +- 2) fall on their own
sides of c1 / 2; at the smallest c1 (2.3 counts, N = 12 and a 0.15 % LSB) a working step fails
now and then on the counts' noise, is taken again later, and it takes two in a row to freeze.
Steps of a fast run (a step within 3 windows of a kept step in the same direction, which only the
one-window rule gives) are not checked after the run's first: with a step every window or two a
working ring in a drift of that rate and a dead code at a constant offset give the same counts,
and the drift would undo working steps. A dead code fails the run's first step unless the
replica's own frequency jumps the right way in that very window.

**Codes at their ends.** FLAGS[2] is set when, in LockDet or Locked, fm or fr sits at 0 or 127:
from there a drift further that way is not followed (fm is clamped to 0..127 and fr stops), the
main drifts with it and loses lock once it leaves its lock range; the flag comes first.

So the code kept is the one nearest the calibrated frequency: the main's free-running frequency
stays within half a fine LSB (0.08..0.15 %) of its calibrated value, plus the step-back margin and
the sum's lag, through a slow drift. At each replica window fm moves one LSB towards
clamp(fr + offset, 0, 127), and each such step counts in TRKCNT. Tracking never changes band. It
follows up to one fine LSB (0.15..0.3 %) per 20.48 us. A window's end is handled over three clk
cycles (plausibility, history and sums; decision; step). With CTRL.track_en = 0 the codes stay,
and a new cref is taken when tracking is turned on again.

*(RTL bench)* in `tests/rtl/seq_tb.sv`, a drift of -0.8 % in 1.6 ms (the rate of the 0 to 105 C
ramp in 10 ms) left the main's free-running frequency -0.145 to +0.093 % off its calibrated value,
in its ring model of 0.2 % fine steps (`make rtl-test`, 2026-12-21, with the step check; -0.145
to +0.104 % without it on 2026-12-20; -0.141 to +0.089 % with the tracking of commit 3f4bd4c on
2026-12-19); its -3 % in 600 us (a step each two windows) took fm 67 -> 83 and TRKCNT 0 -> 18,
of which two moves were a step undone by the check and taken again.
In `tests/rtl/faults_tb.sv` (`make rtl-test`, 2026-12-21; each case failed on the RTL of commit
7cc673d, compiled with this bench the same day): a replica whose fine code sticks 10 windows
after lock, 0.4 % fast: fr and fm stayed at 61 and 67 over 60 windows, the main locked, FLAGS
0x11 (with 7cc673d fr went 61 -> 0 and the main lost lock); the replica's clock stopped 10, 20
and 30 cycles before a window's end: fr and fm did not move, FLAGS 0x01 (with 7cc673d the 20 and
30 cycle stops let fr 61 -> 62 and fm 67 -> 68 through); the target near the top of band 7 (fm
118, fr 110 at lock) and a drift of -2 % over 40 windows: FLAGS[2] set when fm reached 127, the
main still locked (FLAGS read 0x00 with 7cc673d). *(logic bench)*, at each of the three
parameter files (each case failed with the RTL of 7cc673d): the replica's fine code stuck 100 us
after lock and the replica 0.4 % fast: fm and fr unchanged over 60 windows, FLAGS 0x11 (7cc673d:
fr went down to 0, by 64, 82 and 80 codes, and lol); the replica's clock stopped 10, 20 and 30 cycles before a window's end
(the windows counted from inj_en): fm and fr unchanged, FLAGS 0x01 (7cc673d: the 20 and 30 cycle
stops moved fm and fr by one); the target at fine 12 of band 0 at 0 C and the 0 -> 105 C ramp: a
fine code reached 0 at 4.49 ms (tt), 7.05 ms (slow), 2.92 ms (fast) with injection on, before
any lol (none at tt and slow; at 7.07 ms at fast), and FLAGS read 0x04, 0x04, 0x05 at the
ramp's end (FLAGS[2] clear with 7cc673d). The ramp case itself gave the same figures as with
7cc673d (19, 13 and 27 tracking steps, peak phase 0.0571, 0.0744, 0.0440 UI). In `tests/rtl/lock_cases_tb.sv`, with the real step
1.33 and 1.5 times the estimate and the replica half a real step from two codes, fr changed once
and then held (it toggled 8 and 10 times in 41 windows with the tracking of 3f4bd4c); with the
replica's clock stopped after lock, fm and fr did not move in 300 us and FLAGS read 0x01 (with
3f4bd4c fm went 67 -> 64 and the main lost lock). In `tests/rtl/track_tb.sv` a fast drift (a step
each 2.5 windows) that goes on slowly left the replica within 0.50 step of its calibrated
frequency (0.85 step with the same-direction threshold of 3f4bd4c, tried on a copy of the
module). *(logic bench)* the same stop of the replica
left fm and fr where they were for 300 us at each of the three parameter files, FLAGS 0x01. What
the tracking does to the output phase is in docs/failures/model-ramp-phase.md.

**Lock detection by counting** (`emilc_lock_det`) measures frequency, not phase. The main's
256-cycle windows run back to back, so the sum of their errors since a reference window end, the
running count E, is the count since that sample less the target for that time: the difference of
two samples, each within one count of the true edge count. A locked ring (exactly N x 200 MHz,
its phase moving by well under one ring/32 cycle) keeps E within -1..+1 for ever. A ring off by a
fraction d gives E = k T d + (0..1) after k windows of T = 16 N counts, which leaves -1..+1 once
|k T d| >= 2. Hence:

- **lock**: 8 windows in a row (2048 cycles, 20.48 us) with |E| <= 1. A ring that is not locked
  passes only when |d| < 2 / (8 T) = 1 / (64 N): 0.098 % at N = 16, 0.130 % at N = 12, whatever
  the sample phase. (The four-window rule of commit 3f4bd4c, each window within +-1 and the four
  together within +-1, let a ring pass up to 2 / (4 T), 0.20 to 0.26 %.)
- **loss of lock**: E from the lock's reference, never reset, out of -1..+1. A ring that leaves
  lock with a mean frequency error d (a beat, a slip, a free-running drift) is flagged within
  ceil(2 / (T |d|)) windows of the slip plus the window it happens in, however small d is: at
  N = 16 within 2 windows for 0.6 %, 8 (20.5 us) for 0.1 %, 79 (202 us) for 0.01 %, each plus the
  window of the slip. A ring that passed lock
  detection without being locked (|d| under the bound above) is flagged the same way, so every
  ring that is not locked ends with lol (or, in LockDet, with cal_fail); only a ring closer than
  2 / (k T) to the target over all k windows watched so far is not flagged yet, and a ring at
  exactly the target cannot be told from a locked one by counting. (The one-window rule of
  3f4bd4c, a window off by more than +-2 counts, needed an error of 0.78 to 1.04 %.)

*(RTL bench)* `tests/rtl/lock_cases_tb.sv`: main rings held +0.12, +0.15 and -0.17 % off at
N = 16 and +0.15 % at N = 12 never reached `locked` and ended in cal_fail after the 32 lock
windows (each reached `locked` with the rule of 3f4bd4c); a main ring moved after lock to +0.6 %
with a lock range of 0.5 % (N = 16) and to -0.9 % with 0.8 % (N = 12), beating at mean errors of
0.33 and 0.41 %, raised lol 632 clk cycles after the move, under the stated bound of 5 windows
(1280 cycles) (no lol within the bound with the rule of 3f4bd4c). *(logic bench)* a main ring held
+0.15 % and -0.15 % off never locked and ended in cal_fail 81.9 to 82.2 us after inj_en; a ring
moved 1.002 times the modelled lock range (1.31 to 1.37 %) off, beating at a mean error of
0.48 %, raised lol 2.8 to 5.4 us after the move, under its bound of 4 windows
(ceil(2 / (T e)) + 2, 10.39 us); none of the three cases passed with the RTL of 3f4bd4c.

**Repeated losses of lock.** A ring a few 0.01 % off its target (under the lock rule's bound of
1 / (64 N)) passes lock detection, slips some tens of windows later, recalibrates to the same
codes and does it again. A loss within T = 1024 x 2^LOLCFG.win `clk` cycles of the one before
is a repeat (FLAGS[3]); the LOLCFG.max-th loss of a row of repeats goes to Fail (cal_fail)
instead of recalibrating. *(RTL bench)* `tests/rtl/faults_tb.sv` (case repeated_lol, a main held
0.03 % off at N = 16): with LOLCFG at reset (0x74) cal_fail 42094 `clk` cycles (420.9 us) after
CTRL.start, LOLCNT 4, FLAGS 0x08; with max = 0, 14 losses in 1.5 ms and no cal_fail, FLAGS 0x08;
with win = 0 (10.24 us, under a recovery's 87 us) no repeat, 14 losses and no cal_fail, FLAGS
0x00 (with the RTL of commit 7cc673d: 19 losses in 2 ms, no cal_fail, FLAGS 0x00) (`make
rtl-test`, 2026-12-21). The 42094 cycles were 41582 before the pages: the benches now read CTRL
before each access to set the page, which moves the free-running ring models' phase at the
case's start; the paged RTL with the former access timing (a copy of the bench whose page-0
accesses skip that read, 2026-12-21) gave 41582 again, and 28599 late replica samples in
`tests/rtl/gray_skew_tb.sv` (28595 with the page read). *(logic bench)* the same with injection held off the main and the
reference moved at each rise of inj_en so that the main sits 0.03 % fast: cal_fail 450 to 492 us
after reset release at the 4th loss, LOLCNT 4, FLAGS 0x08, at each of the three parameter files
(each failed with the RTL of 7cc673d: 18 or 19 losses in 2.1 ms, no cal_fail).

### Cold-start time budget

In `clk` cycles from the rise of `rst_n` to `locked`, as the RTL counts them (each window costs W +
10 cycles: 8 of settling, 2 of start and result registers):

| step | cycles | us |
|---|---|---|
| reset synchroniser and Idle | 4 | 0.04 |
| Wait | 128 | 1.28 |
| Band, 3 x (256 + 10) | 798 | 7.98 |
| Fine, 7 x (512 + 10) | 3654 | 36.54 |
| Verify, 2048 + 10, and 3 cycles of correction | 2061 | 20.61 |
| LockDet, 10 + 8 x 256 | 2058 | 20.58 |
| total | 8703 | 87.03 |

*(RTL bench)* `tests/rtl/seq_tb.sv` measured 8702 `clk` cycles (87.01 us) from the rise of `rst_n`
to `locked` at N = 16 (the first cycle is counted as 0 there), and 8701 cycles from CTRL.start at
N = 12: 13 % under the specification's 100 us, in the behavioural ring model, whose injection locks
at once (`make rtl-test`, 2026-12-20). *(logic bench)* 87.02 us at N = 16 and 87.10 us at N = 12
to 15 from the release of reset, at each of the three parameter files. The four windows that the
lock rule adds (against 76.78 us with the rule of commit 3f4bd4c) cost 10.24 us; the margin of
13 us is what a real ring's pull-in and the ring start have to fit in, and each further lock
window would add 2.56 us.

## Start-up for the user

1. After reset the controller starts by itself with N = 16 (3.2 GHz) and reaches `locked` in
   about 87 us if the rings behave.
2. For another N: write NDIV (0x1) with N, then CTRL (0x0) with 0x01 (start). A start leaves
   the mode bits as they were: tracking stays on (its reset value) unless CTRL was written with
   bit 3 clear; write CTRL with 0x08 first to turn it on again.
3. Wait for `locked` (or STATUS[1]); `cal_fail` (STATUS[3]) means that no band reaches the target,
   that a ring's fine code does not move it (FLAGS[5]), that lock was not reached, or that lock
   was lost LOLCFG.max times in a row of repeats (FLAGS[3]); a new start is the only way out.
   FLAGS[0] (0xE) set while locked means that the tracking has stopped following drift (a
   replica window was refused, or its fine code did not move it): the lock holds until the drift
   takes the main out of its lock range, then `lol` and a recalibration follow. FLAGS[2] set
   while locked means that a fine code is at its end: a drift further that way will end in `lol`.
4. For bring-up, CTRL = 0x02 / 0x06 applies MAN_CM, MAN_FM, MAN_CR, MAN_FR with injection off /
   on; CTRL = 0x08 leaves manual mode and runs the whole sequence again.

## Implementation figures

| figure | value | run |
|---|---|---|
| Yosys, read_slang, synth -flatten, dfflibmap and abc on sg13g2_stdcell typ (1.20 V, 25 C) | 5611 cells, 733 flops (677 of them on the synchronised `clk` reset, counted by their RESET_B net in the written netlist), 0 latches, 84502 um2 of cell area (no wiring); the 5-bit address of commit 8745ded gave 5591 cells, 731 flops (675), 84128 um2 (`make synth` of the same day): the page field is the 2 flops more; 4879 cells, 658 flops (602), 74099 um2 before the settings registers and the read-back (the RTL of commit d164dca) | `make synth`, 2026-12-21 |
| Verilator 5.046 `--lint-only -Wall` | no warning | `make rtl-lint`, 2026-12-21 |
| Icarus reset test | `reset_unknown_outputs = 0`, `reset_wrong_values = 0`, `reset_unknown_flops = 0` (131 flop variables) | `make reset-test`, 2026-12-21 |
| Icarus benches: counter windows, Gray crossing over 11 wraps, register read-back and pages (128 checks), searches (146), lock detection (240), tracking (23), whole sequence (85), lock, loss-of-lock and tracking cases (33), faults (25), settings (30), a Gray word taken mid-change (12) | all pass | `make rtl-test`, 2026-12-21 |
| planted-bug patches of the logic's own cases (`tests/rtl/run_fault_cases.sh`): a start that writes the mode bits and the page, the reset of `state_q`, `wait_q`, `tries_q` left out, the settings unwired, a binary crossing | each caught by its case on a copy of the RTL (the outputs' check alone gave 0 and 0 on each of the three resets) | `make rtl-test`, 2026-12-21 |
| logic bench around the loop model, three parameter files | 63 cases, 1068 checks, 0 failures; reset test 0 / 0 / 0 | `signoff sim signoff/emilc.toml logic --out build/logic_p`, 2026-12-21 |

The RTL needs a SystemVerilog front end that reads packages imported in module headers
(read_slang in Yosys, Verilator, Icarus); Yosys's own `read_verilog -sv` does not read it.
Not done here: timing (the OpenROAD flow).
