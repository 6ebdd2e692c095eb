# EMILC controller: ports, register map and start-up sequence

The controller `emilc_ctrl` (SystemVerilog, `rtl/`, file list `rtl/emilc_ctrl.f`) calibrates the
two rings, turns injection on, detects lock and loss of lock, and tracks drift through the replica.
This page is the datasheet's description of it. Every figure marked *(RTL bench)* comes from the
RTL simulated in Icarus 13 around the behavioural ring model of `tests/rtl/seq_tb.sv` (`make
rtl-test`, 2026-12-19); it is not from the project's C++ loop model or from transistors.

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

## Ports

| port | dir | width | function |
|---|---|---|---|
| `clk`, `rst_n`, `ckm`, `ckr` | in | 1 | see above |
| `reg_we` | in | 1 | write `reg_wdata` into the register at `reg_addr` at this `clk` edge |
| `reg_addr` | in | 4 | register address (write and read) |
| `reg_wdata` | in | 8 | write data |
| `reg_rdata` | out | 8 | read data: the register at `reg_addr`, registered (see below) |
| `cm`, `cr` | out | 3 | band code of the main and the replica ring (0 lowest, 7 highest) |
| `fm`, `fr` | out | 7 | fine code of the main and the replica ring (0 lowest, 127 highest) |
| `inj_en` | out | 1 | injection on (the pulse generator's `en`) |
| `locked` | out | 1 | the main ring is locked (lock detection passed, no loss since) |
| `lol` | out | 1 | loss of lock: set when a locked ring loses lock, cleared at the next lock, by CTRL.start or manual mode |
| `cal_fail` | out | 1 | calibration failed; injection off; held until CTRL.start |
| `ready` | out | 1 | calibration done and injection on (lock detection running or passed) |

Every output is a flop in the `clk` domain. **Read timing:** `reg_rdata` takes the read mux of
`reg_addr` at every `clk` edge, so the data of an address appears one `clk` edge after the address
is presented (a read is: set `reg_addr`, one `clk` edge, take `reg_rdata`). This keeps the output
known during reset whatever the inputs do, and leaves no combinational path from `reg_addr` to
`reg_rdata`. A write takes effect at the `clk` edge where `reg_we` is high.

## Register map

| addr | name | access | bits | reset | function |
|---|---|---|---|---|---|
| 0x0 | CTRL | rw | [0] start | 0 | write 1: restart the whole sequence (N latched again, cal_fail, lol and lol_seen cleared); reads 0 |
| | | | [1] manual | 0 | 1: codes and `inj_en` from the MAN registers and CTRL[2]; no calibration, no tracking, no lock detection. Writing 0 again restarts the sequence |
| | | | [2] man_inj_en | 0 | `inj_en` in manual mode |
| | | | [3] track_en | 1 | background drift tracking on |
| | | | [7:4] | 0 | read 0 |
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
| 0xE, 0xF | | ro | | 0 | read 0 |

Unused bits read 0; writes to read-only addresses and to unused bits are ignored. The map is the
one planned for the controller, unchanged.

## Sequence

Window arithmetic: a window is W `clk` cycles (W x 10 ns); a ring at N x 200 MHz gives N x W / 16
ring/32 edges in it, so the target count is N x W / 16 (16 N at W = 256). Each window opens 8
`clk` cycles after its codes are applied (the synchroniser's 3-cycle pipeline, the ring's transient
after a band switch and the divider chain), and both samples of a window see the same pipeline
delay, so a window is exactly W cycles; its count is within +-1 of the true edge count.

| state (STATUS[7:4]) | what it does | windows |
|---|---|---|
| 0 Idle | one cycle after reset (autostart), after CTRL.start or leaving manual mode: latches N | |
| 1 Wait | rings start; codes at the search start (band 4, fine 64), injection off; N outside 12..16 goes to Fail | 128 cycles (1.28 us) |
| 2 Band | binary band search on the main count, cr = cm, fine codes 64, injection off: a trial band stays set when its count is at or under the target. The search ends at band b (the highest band at or under the target) and has measured b + 1 on the way; of b and b + 1 the one whose mid-scale count is nearer the target is chosen, so the fine search starts with the most fine range on either side (adjacent bands overlap by at least half a fine range) | 3 x 256 (one count 0.39..0.52 %) |
| 3 Fine | binary fine search of fm on the main ring (injection off) and of fr on the replica, at once, each on its own count; band unchanged. The counts of the first two trials (fine 64, then 32 or 96) give each ring's fine step (their difference over 32 codes) | 7 x 512 (0.20..0.26 % a count) |
| 4 Verify | one window at the searched codes c: either ring off its target by more than target/128 (0.78 %, inside the +-1 % lock range) goes to Fail. Otherwise each ring's code moves to c + k, k in -3..+3 the largest whose frequency, predicted from this count error e and the ring's fine step L (e + k L), is not over the target; offset = fm - fr is stored, injection goes on | 1 x 2048 (0.05..0.07 % a count, under half the smallest fine LSB of 0.15 %) |
| 5 LockDet | injection on, `ready` = 1: locked after K = 4 consecutive windows each within +-1 of the target and together within +-1 of 4 x target; 32 windows without that go to Fail | 256 each |
| 6 Locked | `locked` = 1; a window off by more than +-2 counts (0.78..1.04 %, about the lock range) is a loss of lock: `lol` = 1, lol_seen = 1, LOLCNT + 1, injection off, and the sequence restarts by itself at Band | 256 each, back to back |
| 7 Fail | `cal_fail` = 1, injection off, `locked` = `ready` = 0, codes left where the search ended; held until CTRL.start | |
| 8 Manual | codes from MAN_*, `inj_en` from CTRL[2] | |

**Calibration failure** (state 7) is raised when N is outside 12..16, when after the searches the
main or the replica count misses its target by more than target/128 (a target above the top of
band 7 or under the bottom of band 0, where the search runs into fine 127 or 0, or a dead ring),
or when injection does not bring lock within 32 lock windows.

**Fine search precision.** A binary search keeps a trial bit when the trial's count is not over
the target; a count is known to +-1, 0.20..0.26 % in a 512-cycle window, more than the fine LSB of
0.15..0.3 %, so a trial within a count of the target may be decided wrongly, and the bits after it
cannot undo that: the search may end a code or two off the largest code under the target. The
Verify window (2048 cycles, a count 0.05..0.07 %) measures the searched code's error e, and the
first two trials, 32 codes apart, give the ring's own fine step L; the code kept is c + k with
the largest k in -3..+3 for which e + k L is not over the target. A count error of +-1 there is
under half the smallest fine step, so each ring ends at its nearest code or at the one under it,
and the stored offset is within one code of the difference of the two rings' nearest codes.

**Drift tracking** (states 5 and 6, CTRL.track_en = 1): the replica is counted all the time in
back-to-back 2048-cycle windows (20.48 us, 0.05 % a count). The rings are identical and see the
same die, so the replica's drift is the main's: the tracking holds the replica at the frequency
that the calibration left it at, and the main with it at fr + offset. The sum S of the last four
counts (8192 cycles) is known to one count (0.012 % at N = 16); the first S after injection goes
on is the reference cref, and S - cref is the rings' drift since then less the steps taken. With
L_S the replica's fine step in counts of S (from its fine search: the count difference of 32
codes), fr moves one LSB when

- |S - cref| > (L_S / 2)(1 - 5 / n), for a step in the direction of the last one, n the windows
  between the last two steps in that direction (S is 2.5 windows late on average, and a drift of
  a step each n windows moves 2.5 L_S / n in that time); L_S / 2 when there is no such n or no
  step yet;
- |S - cref| > L_S / 2 + 2 counts (0.024 %) for a step back, a margin that the next step cannot
  undo (the difference of two sums is under 2 counts);
- one window alone is further off than 1.5 steps: a step each window, for drifts faster than a
  step each four windows (S is taken afresh from four windows at the new code after each step).

So the code kept is the one nearest the calibrated frequency: the main's free-running frequency
stays within half a fine LSB (0.08..0.15 %) of its calibrated value, plus the step-back margin and
the sum's lag, through a slow drift. At each replica window fm moves one LSB towards
clamp(fr + offset, 0, 127), and each such step counts in TRKCNT. Tracking never changes band. It
follows up to one fine LSB (0.15..0.3 %) per 20.48 us. A window's end is handled over three clk
cycles (history and sums, decision, step). With CTRL.track_en = 0 the codes stay, and a new cref
is taken when tracking is turned on again.

*(RTL bench)* in `tests/rtl/seq_tb.sv`, a drift of -0.8 % in 1.6 ms (the rate of the 0 to 105 C
ramp in 10 ms) left the main's free-running frequency -0.141 to +0.089 % off its calibrated value,
in its ring model of 0.2 % fine steps (`make rtl-test`, 2026-12-19). What this does to the output
phase is in docs/failures/model-ramp-phase.md.

**Lock detection by counting** measures frequency, not phase: a ring at exactly N x 200 MHz always
passes (its window errors telescope to -1..+1 over the four windows), and a ring that is not locked
passes only when it is within 1/(64 N) = 0.10..0.13 % of the target.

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
| LockDet, 10 + 4 x 256 | 1034 | 10.34 |
| total | 7679 | 76.79 |

*(RTL bench)* `tests/rtl/seq_tb.sv` measured 7678 `clk` cycles (76.78 us) from the rise of `rst_n`
to `locked` at N = 16 (the first cycle is counted as 0 there), and 7677 cycles from CTRL.start at
N = 12: 23 % under the specification's 100 us, in the behavioural ring model, whose injection locks
at once. The margin is what a real ring's pull-in and the ring start have to fit in; a lock
detection that needs more windows adds 2.56 us a window.

## Start-up for the user

1. After reset the controller starts by itself with N = 16 (3.2 GHz) and reaches `locked` in
   about 77 us if the rings behave.
2. For another N: write NDIV (0x1) with N, then CTRL (0x0) with 0x09 (start, tracking on).
3. Wait for `locked` (or STATUS[1]); `cal_fail` (STATUS[3]) means that no band reaches the target
   or that lock was not reached; a new start is the only way out.
4. For bring-up, CTRL = 0x02 / 0x06 applies MAN_CM, MAN_FM, MAN_CR, MAN_FR with injection off /
   on; CTRL = 0x08 leaves manual mode and runs the whole sequence again.

## Implementation figures

| figure | value | run |
|---|---|---|
| Yosys, read_slang, synth -flatten, dfflibmap and abc on sg13g2_stdcell typ (1.20 V, 25 C) | 3845 cells, 588 flops, 0 latches, 61203 um2 of cell area (no wiring) | `make synth`, 2026-12-20 |
| Verilator 5.046 `--lint-only -Wall` | no warning | `make rtl-lint`, 2026-12-19 |
| Icarus reset test | `reset_unknown_outputs = 0` | `make reset-test`, 2026-12-19 |
| unit benches: counter windows, Gray crossing over 11 wraps, register read-back, whole sequence (85 checks) | all pass | `make rtl-test`, 2026-12-19 |

The RTL needs a SystemVerilog front end that reads packages imported in module headers
(read_slang in Yosys, Verilator, Icarus); Yosys's own `read_verilog -sv` does not read it.
Not done here: timing (the OpenROAD flow), and any run around the project's C++ loop model.
