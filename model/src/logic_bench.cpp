// logic_bench: the self-checking bench of the controller (rtl/emilc_ctrl, Verilated), closed
// around the loop model, on each parameter file given (tests/cases/model_params_{tt,slow,fast}.txt).
//   logic_bench PARAMS...
// Cases, on every file:
//   coldstart_nN  N = 12..16: locked within 100 us, no cal_fail, the band holds the target, each
//                 ring's fine code within one LSB of its best, registers read back the codes, the
//                 offset and N, the ring's phase held (no slip) for 20 us after lock
//   ramp          0 -> 105 C in 10 ms after a cold start at 0 C: no lol, no loss of the lock
//                 flags, tracking steps taken, TRK_CNT reads them back
//   supply_step   1 % steps of vdd and of vddh, down then up: no lol, no loss, no slip
//   lol_jump      a reference frequency jump outside the lock range: lol raised, locked again at
//                 the new frequency (inside a band), then the jump back: lol, locked again; LOL_CNT
//   registers     every read-write register of page 0 written and read back (two patterns),
//                 read-only ones ignore writes, manual mode drives the codes and injection,
//                 leaving it restarts the sequence and locks again
//   settings_page N = 16: the page field CTRL[7:6] set as software does it; each page-1 setting
//                 reads its reset value; LOCKK = 4 locks 10.24 us (4 windows) +-1.28 us sooner
//                 from CTRL.start than LOCKK = 8, a start keeps the page; page 2's MCNT reads
//                 256 +-1 after lock; page 0 reads NDIV 16 and locked again. On the RTL with
//                 tests/faults/logic_settings_unwired.patch it fails at each file (LOCKK 4
//                 0.00 us sooner, MCNT read 0; a bench of the registers and settings_page
//                 cases alone, 2026-12-21)
//   search_sweep  cold starts at N = 12 and 16 at 12 reference frequencies each, 0.97 to 1.025
//                 times the file's: each ring's fine code is its nearest code or the one under
//                 it, and OFFSET within one code of the nearest codes' difference
//   out_of_band_high, out_of_band_low   a target above and below every band: cal_fail raised,
//                 never locked
//   false_lock_offset   N = 16, injection held off the main ring (the controller's inj_en
//                 ignored) and the reference moved, when inj_en rises, so that the free-running
//                 main sits +0.15 % and then -0.15 % off the target: locked never rises, and
//                 cal_fail comes after the 32 lock windows
//   lol_beat      N = 16, tracking off after lock, then the reference moved so that the main's
//                 free-running frequency sits just outside the modelled lock range (1.002 times
//                 it, widened in 1 % steps until the beat's mean error is at least 1e-4):
//                 the ring beats at a mean error e (the injector's own map, iterated), and lol
//                 must rise within ceil(2 / (T e)) + 2 windows of 256 cycles (T = 256 counts),
//                 then the sequence must lock again at the new reference
//   replica_stops_after_lock   N = 16, the replica's phase held still (its ring/32 clock
//                 stopped) 100 us after lock: for 300 us the main stays locked with no lol, fm and
//                 fr move by at most one code, and FLAGS[0] (tracking refused a window) is set
//   dead_fine_step   N = 16, the replica's fine code moves nothing (its ring held at 1.003 times
//                 the target from reset): cal_fail at the verification, never locked, FLAGS[5]
//   stuck_after_lock   N = 16, 100 us after lock the replica's fine code sticks and the replica
//                 runs 0.4 % fast: for 60 replica windows (1.23 ms) the main stays locked, fm and
//                 fr within one code, FLAGS[4] (a step that moved nothing) and FLAGS[0] set
//   stop_near_window_end   N = 16, the replica's clock stopped 10, 20 and 30 clk cycles before
//                 the end of a replica window (the windows counted from inj_en): fm and fr do
//                 not move in the next 5 windows, FLAGS[0] set
//   code_end      N = 16, the target at band 0 at 0 C, half of the codes that the ramp's drift walks
//                 (from the parameter file) above fine 0, then the 0 -> 105 C ramp (the
//                 rings speed up, the codes go down): a fine code reaches 0 with injection on,
//                 and FLAGS[2] reads set at the ramp's end; the first lol, if any, comes after
//                 the code reached 0
//   repeated_lol  N = 16, injection held off the main and, at each rise of inj_en, the reference
//                 moved so that the free-running main sits 0.03 % fast: it passes lock
//                 detection and slips again; with LOLCFG at reset (0x74) cal_fail within 2 ms,
//                 LOLCNT 4, FLAGS[3]
// No case but the two out-of-band ones, false_lock_offset (an injection that never locks),
// dead_fine_step, repeated_lol and code_end (once the ring has left band 0, a recalibration finds
// no code) may raise cal_fail.
// The last three cases were run on the RTL of commit 3f4bd4c (2026-12-20, this bench built with
// that commit's rtl/): each failed at each of the three files (false_lock_offset: locked rose at
// +0.15 and -0.15 %; lol_beat: no lol within the bound; replica_stops_after_lock: fr walked to
// 127, lol, cal_fail, FLAGS read 0). Each passes on the repaired RTL (make logic-bench,
// 2026-12-20).
// Prints each failed check as a `* FAIL` line, a `* ` summary line a case, then the figures
// `failures = N` (failed checks), `calfail_raised = 1/0`, `checks = N`, `cases = N`, and the speed.
// Exits non-zero only when it could not run (no parameter file, a bad one).
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <functional>
#include <memory>
#include <optional>
#include <string>
#include <vector>

#include "meas.hpp"
#include "params.hpp"
#include "scenarios.hpp"

using namespace emilc;

namespace {

constexpr double kReplicaMismatchPct = 0.4;   // the replica runs 0.4 % fast in every case
constexpr double kColdStartLimitUs = 100;     // the specification's cold-start limit
constexpr double kJumpPct = 4.0;              // the reference jump of the loss-of-lock case
// The controller's registers and flags added after scenarios.hpp's list (docs/registers.md)
constexpr std::uint8_t kRegLolCfg = 0xF;
// Pages (CTRL[7:6], reg_addr stays 4 bits): page 1 the sequence's settings at 0x1..0x8, page 2
// the read-back at 0x1..0x8; CTRL is at 0x0 on every page
constexpr std::uint8_t kPageShift = 6, kPageMask = 0xC0;
constexpr std::uint8_t kPageSettings = 1, kPageReadback = 2;
constexpr std::uint8_t kRegLockK = 0x1, kRegMcntLo = 0x1, kRegMcntHi = 0x2;
constexpr std::uint8_t kFlagCodeEnd = 1 << 2, kFlagLolRep = 1 << 3, kFlagNoMove = 1 << 4,
                       kFlagCalStep = 1 << 5;

struct Bench {
  int failures = 0, checks = 0, cases = 0;
  bool calfail_elsewhere = false;   // raised in a case that must not raise it
  bool calfail_missed = false;      // not raised in an out-of-band case
  bool calfail_missed_pending = false;   // (set by the cases that must raise it)
  std::uint64_t ref_cycles = 0;
  std::string where;
  void check(bool ok, const std::string& what) {
    ++checks;
    if (!ok) {
      ++failures;
      std::printf("* FAIL %s: %s\n", where.c_str(), what.c_str());
    }
  }
};

Bench bench;

std::string fmt(const char* format, double a, double b = 0, double c = 0) {
  char text[256];
  std::snprintf(text, sizeof text, format, a, b, c);
  return text;
}

std::string hex(unsigned value) {
  char text[16];
  std::snprintf(text, sizeof text, "0x%02x", value & 0xffu);
  return text;
}

bool raised_cal_fail(Harness& h) {
  for (const auto& ev : h.events())
    if (ev.after.cal_fail) return true;
  return h.loop().pins().cal_fail != 0;
}

// The fine code of a band whose frequency (times 1 + m) is nearest the target.
int best_fine(const Params& p, int band, double mismatch, double target) {
  int best = 0;
  for (int fine = 1; fine < kFines; ++fine)
    if (std::fabs(p.table.at(band, fine) * (1 + mismatch) - target) <
        std::fabs(p.table.at(band, best) * (1 + mismatch) - target))
      best = fine;
  return best;
}

bool inside_band(const Params& p, double target) {
  for (int band = 0; band < kBands; ++band)
    if (p.table.at(band, 0) <= target && target <= p.table.at(band, kFines - 1)) return true;
  return false;
}

RunOptions options(int n, double f_ref = 0) {
  RunOptions o;
  o.n = n;
  o.f_ref_hz = f_ref;
  o.replica_mismatch_pct = kReplicaMismatchPct;
  o.max_lock_us = 400;
  return o;
}

// Runs one case; an error inside it is one failed check, and the case ends there.
void run_case(const std::string& corner, const std::string& name, const std::function<void()>& body) {
  bench.where = corner + "/" + name;
  ++bench.cases;
  const int before = bench.failures;
  try {
    body();
  } catch (const std::exception& error) {
    bench.check(false, std::string("the case could not finish: ") + error.what());
  }
  std::printf("* case %s: %s\n", bench.where.c_str(), bench.failures == before ? "pass" : "FAIL");
}

// A case that must raise cal_fail (it sets calfail_missed_pending until it sees it raised): run
// as run_case, then a cal_fail it did not see counts in calfail_missed.
void run_calfail_case(const std::string& corner, const std::string& name, const std::function<void()>& body) {
  run_case(corner, name, body);
  if (bench.calfail_missed_pending) bench.calfail_missed = true;
  bench.calfail_missed_pending = false;
}

// The phase held over `us` from now: no cycle slip.
void check_phase_held(Harness& h, double us, const std::string& when) {
  h.theta.clear();
  h.recording = true;
  h.loop().run_until(h.loop().now() + us * 1e-6);
  h.recording = false;
  const PhaseStats s = phase_stats(h.theta);
  bench.check(s.slips == 0, "the main ring slips " + std::to_string(s.slips) + " cycles " + when);
}

// A case that must not raise cal_fail: checked, and the bench's calfail_raised figure told.
void check_no_cal_fail(Harness& h) {
  const bool calfail = raised_cal_fail(h);
  bench.check(!calfail, "cal_fail raised");
  if (calfail) bench.calfail_elsewhere = true;
}

// Locked again within 150 us of t_from, then the phase held for 10 us.
void relock_within(Harness& h, double t_from, const std::string& missed, const std::string& after) {
  const bool relocked = h.loop().run_until([&] { return h.loop().pins().locked != 0; }, t_from + 150e-6);
  bench.check(relocked, missed);
  if (relocked) check_phase_held(h, 10, after);
}

// A cold start that must lock: "no lock in the cold start" is a failed check.
ColdStart cold_start_locked(Harness& h) {
  const ColdStart cs = cold_start(h);
  bench.check(cs.locked, "no lock in the cold start");
  return cs;
}

void case_coldstart(const Params& p, int n) {
  Harness h(p, options(n), p.t0_c, p.vdd0_v, p.vddh0_v);
  Loop& loop = h.loop();
  const ColdStart cs = cold_start(h);
  bench.check(cs.locked, "no lock within 400 us");
  bench.check(!cs.cal_fail, "cal_fail raised");
  if (!cs.locked) return;
  bench.check(cs.us() < kColdStartLimitUs, fmt("cold start took %.2f us, the specification allows %.0f", cs.us(), kColdStartLimitUs));
  const double target = n * loop.config().f_ref_hz;
  const double m = kReplicaMismatchPct / 100;
  const int band = cs.at_lock.cm, fm = cs.at_lock.fm, cr = cs.at_lock.cr, fr = cs.at_lock.fr;
  bench.check(p.table.at(band, 0) <= target && target <= p.table.at(band, kFines - 1),
              fmt("band %.0f does not hold the target %.4g Hz", band, target));
  bench.check(cr == band, fmt("the replica's band %.0f is not the main's %.0f", cr, band));
  const int best_m = best_fine(p, band, 0, target), best_r = best_fine(p, cr, m, target);
  bench.check(std::abs(fm - best_m) <= 1, fmt("main fine %.0f, the best is %.0f", fm, best_m));
  bench.check(std::abs(fr - best_r) <= 1, fmt("replica fine %.0f, the best is %.0f", fr, best_r));
  // read-back
  bench.check(loop.read_reg(reg::kNdiv) == n, "NDIV does not read back N");
  const std::uint8_t status = loop.read_reg(reg::kStatus);
  bench.check((status & 0x3) == 0x3, "STATUS " + hex(status) + " does not show locked and ready");
  bench.check((status >> 4) == 6, "STATUS " + hex(status) + " does not show the locked state");
  const CtrlPins now = loop.pins();
  bench.check(loop.read_reg(reg::kCm) == now.cm, "CM does not read back the main band");
  bench.check(loop.read_reg(reg::kFm) == loop.pins().fm, "FM does not read back the main fine code");
  bench.check(loop.read_reg(reg::kCr) == loop.pins().cr, "CR does not read back the replica band");
  bench.check(loop.read_reg(reg::kFr) == loop.pins().fr, "FR does not read back the replica fine code");
  const int offset = std::int8_t(loop.read_reg(reg::kOffset));
  bench.check(offset == fm - fr, fmt("OFFSET %.0f is not main minus replica at lock (%.0f)", offset, fm - fr));
  bench.check(std::abs(offset - (best_m - best_r)) <= 1,
              fmt("OFFSET %.0f, the table gives %.0f for a %.1f %% replica mismatch", offset, best_m - best_r, kReplicaMismatchPct));
  // the trimmed main code (replica code plus offset) against the replica: within the
  // specification's 0.5 % of each other after offset trim
  const int trimmed = std::clamp(fr + offset, 0, kFines - 1);
  const double match = p.table.at(band, trimmed) / (p.table.at(cr, fr) * (1 + m)) - 1;
  bench.check(std::fabs(match) <= 0.005,
              fmt("the trimmed main code %.0f is %.3f %% off the replica, more than 0.5 %%", trimmed, 100 * match));
  check_phase_held(h, 20, "in the 20 us after lock");
  bench.check(loop.pins().locked && !loop.pins().lol, "the lock flag does not hold for 20 us after lock");
  bench.check(!raised_cal_fail(h), "cal_fail raised");
  if (raised_cal_fail(h)) bench.calfail_elsewhere = true;
  bench.ref_cycles += loop.ref_edges();
  std::printf("* %s: %.2f us, main %d/%d, replica %d/%d, offset %d\n", bench.where.c_str(), cs.us(), band, fm, cr, fr,
              offset);
}

void case_ramp(const Params& p) {
  RampOptions r;   // 0 -> 105 C in 10 ms; the supply steps of the model bench's ramp are in it too
  bool calfail = false;
  const RampResult res = run_ramp(p, options(16), r, -1, [&](Harness& h, const RampResult& /*result*/) {
    // a tracking step: the main fine code moves one LSB, in the same band, with injection on
    // before and after (the searches run with injection off)
    int steps = 0;
    for (const auto& ev : h.events())
      if (ev.before.inj_en && ev.after.inj_en && ev.after.cm == ev.before.cm &&
          std::abs(int(ev.after.fm) - int(ev.before.fm)) == 1)
        ++steps;
    const int trk = h.loop().read_reg(reg::kTrkCnt);
    bench.check(trk == std::min(255, steps),
                fmt("TRK_CNT %.0f, the main fine code took %.0f tracking steps", trk, steps));
    bench.check(h.loop().read_reg(reg::kLolCnt) == 0, "LOL_CNT is not 0");
    calfail = raised_cal_fail(h);
    bench.ref_cycles += h.loop().ref_edges();
  });
  bench.check(res.lol_events == 0, fmt("lol raised %.0f times in the ramp", res.lol_events));
  bench.check(res.flag_events == 0, fmt("the lock flags (locked, inj_en) dropped %.0f times", res.flag_events));
  bench.check(res.slip_events == 0, fmt("the main ring slipped %.0f cycles", res.slip_events));
  bench.check(res.tracking_steps > 0, "no tracking step in the ramp");
  bench.check(!calfail, "cal_fail raised");
  if (calfail) bench.calfail_elsewhere = true;
  std::printf("* %s: %d tracking steps, fine %d..%d, peak phase %.4f UI (vdd and vddh steps down)\n",
              bench.where.c_str(), res.tracking_steps, res.fine_min, res.fine_max, res.figures.peak_ui);
}

void case_supply_step(const Params& p) {
  Harness h(p, options(16), p.t0_c, p.vdd0_v, p.vddh0_v);
  Loop& loop = h.loop();
  const ColdStart cs = cold_start_locked(h);
  if (!cs.locked) return;
  const double t = loop.now(), edge = 1e-9;
  Environment& env = loop.environment();
  // vdd down 1 % at +20 us, vddh down at +60 us, vdd back up at +100 us, vddh at +140 us
  env.vdd.add(t + 20e-6, p.vdd0_v);
  env.vdd.add(t + 20e-6 + edge, 0.99 * p.vdd0_v);
  env.vdd.add(t + 100e-6, 0.99 * p.vdd0_v);
  env.vdd.add(t + 100e-6 + edge, p.vdd0_v);
  env.vddh.add(t + 60e-6, p.vddh0_v);
  env.vddh.add(t + 60e-6 + edge, 0.99 * p.vddh0_v);
  env.vddh.add(t + 140e-6, 0.99 * p.vddh0_v);
  env.vddh.add(t + 140e-6 + edge, p.vddh0_v);
  const std::size_t first = h.events().size();
  check_phase_held(h, 200, "through the supply steps");
  int lol = 0, lost = 0;
  for (std::size_t i = first; i < h.events().size(); ++i) {
    const auto& ev = h.events()[i];
    if (ev.after.lol && !ev.before.lol) ++lol;
    if ((!ev.after.locked && ev.before.locked) || (!ev.after.inj_en && ev.before.inj_en)) ++lost;
  }
  bench.check(lol == 0, fmt("lol raised %.0f times", lol));
  bench.check(lost == 0, fmt("locked or inj_en dropped %.0f times", lost));
  bench.check(loop.pins().locked != 0, "not locked at the end");
  check_no_cal_fail(h);
  bench.ref_cycles += loop.ref_edges();
}

void case_lol_jump(const Params& p) {
  const int n = 16;
  Harness h(p, options(n), p.t0_c, p.vdd0_v, p.vddh0_v);
  Loop& loop = h.loop();
  const double f0 = loop.config().f_ref_hz;
  // the lock range that the model holds at N, % of the output
  const double range_pct = 100.0 * p.kappa * loop.injector().error_bound() / n;
  double jump = kJumpPct;
  if (!inside_band(p, n * f0 * (1 + jump / 100))) jump = -kJumpPct;
  bench.check(inside_band(p, n * f0 * (1 + jump / 100)), "neither +4 % nor -4 % of the target lies inside a band");
  bench.check(std::fabs(jump) > range_pct, fmt("the jump %.1f %% is inside the modelled lock range %.2f %%", jump, range_pct));
  const ColdStart cs = cold_start_locked(h);
  if (!cs.locked) return;

  for (int leg = 0; leg < 2; ++leg) {
    const double f_new = leg == 0 ? f0 * (1 + jump / 100) : f0;
    const double t_jump = loop.now() + 20e-6;
    loop.schedule(t_jump, [&loop, f_new] { loop.reference().set_frequency(f_new); });
    loop.run_until(t_jump);
    const bool saw_lol = loop.run_until([&] { return loop.pins().lol != 0; }, t_jump + 20e-6);
    bench.check(saw_lol, fmt("leg %.0f: lol not raised within 20 us of the jump to %.6g Hz", leg + 1, f_new));
    if (!saw_lol) return;
    const double t_lol = loop.now();
    const bool relocked = loop.run_until([&] { return loop.pins().locked != 0; }, t_lol + 150e-6);
    bench.check(relocked, fmt("leg %.0f: not locked again within 150 us of lol (reference %.6g Hz)", leg + 1, f_new));
    if (!relocked) return;
    bench.check(!loop.pins().lol, "lol still set once locked again");
    std::printf("* %s: leg %d, reference %.6g Hz: lol %.2f us after the jump, locked again %.2f us later\n",
                bench.where.c_str(), leg + 1, f_new, (t_lol - t_jump) * 1e6, (loop.now() - t_lol) * 1e6);
    check_phase_held(h, 10, fmt("after locking again (leg %.0f)", leg + 1));
  }
  bench.check(loop.read_reg(reg::kLolCnt) == 2, "LOL_CNT does not read 2");
  bench.check((loop.read_reg(reg::kStatus) & 0x4) != 0, "STATUS does not show the loss of lock seen");
  check_no_cal_fail(h);
  bench.ref_cycles += loop.ref_edges();
}

// Sets the register page as software does: reads CTRL and writes it back with start clear, its
// mode bits as read and the page; the page is read back.
void set_page(Loop& loop, std::uint8_t page) {
  const std::uint8_t ctrl = loop.read_reg(reg::kCtrl);
  loop.write_reg(reg::kCtrl, std::uint8_t((ctrl & 0x0e) | (page << kPageShift)));
  const std::uint8_t got = loop.read_reg(reg::kCtrl);
  if ((got & kPageMask) >> kPageShift != page || (got & 0x0e) != (ctrl & 0x0e))
    throw ModelError("CTRL read " + hex(got) + " after the page " + std::to_string(page) + " was set over " + hex(ctrl));
}

// The settings through the page field: after a cold start at N = 16 each page-1 register reads
// its reset value; with LOCKK = 4 a CTRL.start locks 4 lock windows (1024 clk cycles, 10.24 us)
// sooner than a start at LOCKK = 8 (within half a window, 1.28 us), a start keeps the page,
// page 2 reads a main count of 256 +-1 after lock, and page 0 reads the old map again (NDIV 16).
void case_settings_page(const Params& p) {
  Harness h(p, options(16), p.t0_c, p.vdd0_v, p.vddh0_v);
  Loop& loop = h.loop();
  const ColdStart cs = cold_start_locked(h);
  if (!cs.locked) return;
  bench.check((loop.read_reg(reg::kCtrl) & kPageMask) == 0, "CTRL does not read page 0 after reset");
  set_page(loop, kPageSettings);
  struct Setting {
    std::uint8_t addr, reset;
    const char* name;
  };
  const Setting settings[] = {{0x1, 0x08, "LOCKK"},  {0x2, 0x20, "LOCKTRY"}, {0x3, 0x11, "LOCKTHR"},
                              {0x4, 0x80, "WAIT"},   {0x5, 0x78, "WINCFG"},  {0x6, 0x22, "TRKMGN"},
                              {0x7, 0x68, "TRKFAST"}, {0x8, 0x08, "TRKQUIET"}};
  for (const auto& st : settings) {
    const std::uint8_t got = loop.read_reg(st.addr);
    bench.check(got == st.reset, std::string(st.name) + " (page 1, " + hex(st.addr) + ") read " + hex(got) + ", reset " +
                                     hex(st.reset));
  }
  // the time from CTRL.start to lock at LOCKK 8, then 4
  double lock_us[2] = {0, 0};
  for (int k = 0; k < 2; ++k) {
    const std::uint8_t lock_k = k == 0 ? 8 : 4;
    loop.write_reg(kRegLockK, lock_k);
    bench.check(loop.read_reg(kRegLockK) == lock_k, "LOCKK does not read back " + std::to_string(lock_k));
    loop.write_reg(reg::kCtrl, reg::kStart);
    const double t_start = loop.now();
    // the start clears locked within a few clk cycles (the write returns at the falling edge
    // after the one that took it): wait for that, then for the lock
    const bool cleared = loop.run_until([&] { return loop.pins().locked == 0; }, t_start + 1e-6);
    bench.check(cleared, fmt("locked still set 1 us after CTRL.start at LOCKK %.0f", lock_k));
    const bool locked = loop.run_until([&] { return loop.pins().locked != 0 || loop.pins().cal_fail != 0; },
                                       t_start + 150e-6);
    bench.check(locked && loop.pins().locked != 0, fmt("no lock within 150 us of CTRL.start at LOCKK %.0f", lock_k));
    lock_us[k] = (loop.now() - t_start) * 1e6;
    bench.check((loop.read_reg(reg::kCtrl) & kPageMask) == (kPageSettings << kPageShift),
                "CTRL.start did not keep the page");
  }
  const double sooner = lock_us[0] - lock_us[1];
  std::printf("* %s: CTRL.start to lock %.2f us at LOCKK 8, %.2f us at LOCKK 4 (%.2f us sooner)\n",
              bench.where.c_str(), lock_us[0], lock_us[1], sooner);
  bench.check(std::fabs(sooner - 10.24) <= 1.28,
              fmt("LOCKK 4 locked %.2f us sooner than LOCKK 8, expected 10.24 +-1.28", sooner));
  loop.write_reg(kRegLockK, 8);
  // page 2: the main counter's last window (256 cycles in Locked) low byte first
  set_page(loop, kPageReadback);
  const int lo = loop.read_reg(kRegMcntLo), hi = loop.read_reg(kRegMcntHi);
  const int mcnt = (hi & 0x1f) << 8 | lo;
  bench.check(std::abs(mcnt - 256) <= 1, fmt("MCNT (page 2) read %.0f after lock, expected 256 +-1", mcnt));
  // page 0 again: the old map
  set_page(loop, 0);
  bench.check(loop.read_reg(reg::kNdiv) == 16, "NDIV does not read 16 on page 0 again");
  bench.check((loop.read_reg(reg::kStatus) & 0x2) != 0, "STATUS does not read locked on page 0 again");
  check_no_cal_fail(h);
  bench.ref_cycles += loop.ref_edges();
}

void case_registers(const Params& p) {
  Harness h(p, options(16), p.t0_c, p.vdd0_v, p.vddh0_v);
  Loop& loop = h.loop();
  const ColdStart cs = cold_start_locked(h);
  if (!cs.locked) return;
  // every read-write register, two patterns each (the register's own width), then restored
  struct Rw {
    std::uint8_t addr;
    std::uint8_t mask;
    const char* name;
  };
  const Rw rw[] = {{reg::kNdiv, 0x1f, "NDIV"}, {reg::kManCm, 0x07, "MAN_CM"}, {reg::kManFm, 0x7f, "MAN_FM"},
                   {reg::kManCr, 0x07, "MAN_CR"}, {reg::kManFr, 0x7f, "MAN_FR"}, {kRegLolCfg, 0xff, "LOLCFG"}};
  bench.check(loop.read_reg(kRegLolCfg) == 0x74, "LOLCFG does not read its reset value 0x74");
  for (const auto& r : rw) {
    const std::uint8_t old = loop.read_reg(r.addr);
    for (std::uint8_t pattern : {std::uint8_t(0x55), std::uint8_t(0xaa)}) {
      loop.write_reg(r.addr, pattern);
      const std::uint8_t got = loop.read_reg(r.addr);
      bench.check(got == (pattern & r.mask), std::string(r.name) + " wrote " + hex(pattern) + ", read " + hex(got));
    }
    loop.write_reg(r.addr, old);
    bench.check(loop.read_reg(r.addr) == old, std::string(r.name) + " not restored");
  }
  // CTRL: track_en and man_inj_en read back (start reads 0); a write with start set is a start
  // alone and leaves the mode bits as they were; manual is tried below
  for (std::uint8_t value : {std::uint8_t(reg::kTrack | reg::kManInj), std::uint8_t(reg::kStart | reg::kManInj),
                             std::uint8_t(reg::kTrack)}) {
    const std::uint8_t before = loop.read_reg(reg::kCtrl);
    loop.write_reg(reg::kCtrl, value);
    const std::uint8_t got = loop.read_reg(reg::kCtrl);
    const std::uint8_t want = (value & reg::kStart) ? before : std::uint8_t(value & 0xce);
    bench.check(got == want, "CTRL wrote " + hex(value) + " over " + hex(before) + ", read " + hex(got));
    if (value & reg::kStart) {
      // a start restarts the sequence: it must lock again
      const bool relocked = loop.run_until([&] { return loop.pins().locked != 0; }, loop.now() + 150e-6);
      bench.check(relocked, "no lock again within 150 us of CTRL.start");
    }
  }
  // read-only registers ignore writes
  const std::uint8_t ro[] = {reg::kStatus, reg::kCm, reg::kFm, reg::kCr, reg::kFr, reg::kOffset, reg::kLolCnt, reg::kTrkCnt,
                             reg::kFlags};
  for (std::uint8_t addr : ro) {
    const std::uint8_t before = loop.read_reg(addr);
    loop.write_reg(addr, std::uint8_t(~before));
    const std::uint8_t after = loop.read_reg(addr);
    bench.check(after == before, "read-only register " + hex(addr) + " changed on a write (" + hex(before) + " -> " + hex(after) + ")");
  }
  bench.check((loop.read_reg(reg::kFlags) & 0xFC) == 0, "FLAGS bits 7..2 do not read 0 in a healthy lock");
  // manual mode drives the codes and the injection
  const int mb = (cs.at_lock.cm + 3) % kBands, mf = 17, rb = (cs.at_lock.cm + 5) % kBands, rf = 101;
  loop.write_reg(reg::kManCm, std::uint8_t(mb));
  loop.write_reg(reg::kManFm, std::uint8_t(mf));
  loop.write_reg(reg::kManCr, std::uint8_t(rb));
  loop.write_reg(reg::kManFr, std::uint8_t(rf));
  for (bool inj : {true, false}) {
    loop.write_reg(reg::kCtrl, std::uint8_t(reg::kManual | (inj ? reg::kManInj : 0)));
    wait_clk_cycles(loop, 3);
    const CtrlPins q = loop.pins();
    bench.check(q.cm == mb && q.fm == mf && q.cr == rb && q.fr == rf,
                fmt("manual mode: codes %.0f/%.0f ..., not the MAN registers' (inj %.0f)", q.cm, q.fm, inj));
    bench.check(q.inj_en == inj, fmt("manual mode: inj_en %.0f, MAN inj %.0f", q.inj_en, inj));
    bench.check(!q.locked && !q.ready, "manual mode: locked or ready set");
    bench.check(loop.read_reg(reg::kCm) == mb && loop.read_reg(reg::kFm) == mf && loop.read_reg(reg::kCr) == rb &&
                    loop.read_reg(reg::kFr) == rf,
                "manual mode: CM/FM/CR/FR do not read back the codes");
    bench.check((loop.read_reg(reg::kStatus) >> 4) == 8, "manual mode: STATUS does not show the manual state");
    // the rings follow the codes
    bench.check(loop.main_ring().band() == mb && loop.main_ring().fine() == mf, "manual mode: the main ring's codes");
    bench.check(loop.replica_ring().band() == rb && loop.replica_ring().fine() == rf, "manual mode: the replica's codes");
  }
  // leaving manual mode restarts the sequence, which locks again
  loop.write_reg(reg::kCtrl, reg::kTrack);
  const double t_leave = loop.now();
  relock_within(h, t_leave, "no lock within 150 us of leaving manual mode", "after leaving manual mode");
  check_no_cal_fail(h);
  bench.ref_cycles += loop.ref_edges();
}

// Cold starts over a sweep of targets: the fine searches' codes against the table.
void case_search_sweep(const Params& p) {
  const double m = kReplicaMismatchPct / 100;
  int starts = 0, misses = 0;
  for (int n : {12, 16}) {
    for (int i = 0; i < 12; ++i) {
      const double f_ref = p.f_ref_hz * (0.97 + 0.005 * i);
      RunOptions o = options(n, f_ref);
      o.seed = std::uint32_t(1 + i);
      o.phase0_ui = 0.05 + 0.075 * i;
      Harness h(p, o, p.t0_c, p.vdd0_v, p.vddh0_v);
      const ColdStart cs = cold_start(h);
      const double target = n * f_ref;
      const std::string at = fmt("N = %.0f, reference %.6g Hz", n, f_ref);
      bench.check(cs.locked && !cs.cal_fail, at + ": no lock, or cal_fail");
      if (cs.cal_fail) bench.calfail_elsewhere = true;
      bench.ref_cycles += h.loop().ref_edges();
      if (!cs.locked) continue;
      ++starts;
      const int band = cs.at_lock.cm, fm = cs.at_lock.fm, fr = cs.at_lock.fr;
      const int best_m = best_fine(p, band, 0, target), best_r = best_fine(p, band, m, target);
      const int offset = std::int8_t(h.loop().read_reg(reg::kOffset));
      const bool ok_m = fm == best_m || fm == best_m - 1, ok_r = fr == best_r || fr == best_r - 1;
      const bool ok_off = std::abs(offset - (best_m - best_r)) <= 1;
      bench.check(ok_m, at + fmt(": main fine %.0f, its nearest code is %.0f", fm, best_m));
      bench.check(ok_r, at + fmt(": replica fine %.0f, its nearest code is %.0f", fr, best_r));
      bench.check(ok_off, at + fmt(": OFFSET %.0f, the nearest codes differ by %.0f", offset, best_m - best_r));
      if (!ok_m || !ok_r || !ok_off) ++misses;
    }
  }
  std::printf("* %s: %d cold starts, %d with a code or the offset off\n", bench.where.c_str(), starts, misses);
}

// A start with the injection held off the main ring (force_main: the controller's inj_en reaches
// no ring): reset released at the harness's release time, which it returns.
double release_without_injection(Harness& h) {
  Loop& loop = h.loop();
  loop.force_main(std::nullopt, false);
  loop.run_until(h.options().t_release_s);
  loop.set_reset(false);
  return loop.now();
}

// An injection that never locks the main ring, which sits `off` (relative) off the target: the
// injection is held off the ring (force_main) and, when inj_en rises, the reference moves so that
// the ring's free-running frequency is (1 + off) N f_ref. Locked must never rise; cal_fail must
// come after the 32 lock windows (81.92 us, and the 10 cycles of their start).
void case_false_lock(const Params& p) {
  const int n = 16;
  for (double off : {0.0015, -0.0015}) {
    bench.calfail_missed_pending = true;
    Harness h(p, options(n), p.t0_c, p.vdd0_v, p.vddh0_v);
    Loop& loop = h.loop();
    const double t_release = release_without_injection(h);
    const bool injecting = loop.run_until([&] { return loop.pins().inj_en != 0; }, t_release + 200e-6);
    bench.check(injecting, "inj_en never rose");
    if (!injecting) return;
    const double t_inj = loop.now();
    const double f_main = loop.main_ring().frequency(drift_factor(p, loop.environment().at(t_inj)));
    const double f_new = f_main / (n * (1 + off));
    loop.reference().set_frequency(f_new);
    // locked's rises until cal_fail, within 150 us of inj_en (a bounded number of waits: each
    // ends at a change of locked, at cal_fail or at the limit)
    int locked_rises = 0;
    const double t_limit = t_inj + 150e-6;
    for (int wait = 0; wait < 1000 && loop.now() < t_limit && !loop.pins().cal_fail; ++wait) {
      if (!loop.run_until([&] { return loop.pins().locked != 0 || loop.pins().cal_fail != 0; }, t_limit)) break;
      if (loop.pins().cal_fail) break;
      ++locked_rises;
      loop.run_until([&] { return loop.pins().locked == 0 || loop.pins().cal_fail != 0; }, t_limit);
    }
    const double after_us = (loop.now() - t_inj) * 1e6;
    bench.check(locked_rises == 0, fmt("%+.2f %% off: locked rose %.0f times", 100 * off, locked_rises));
    bench.check(loop.pins().cal_fail != 0, fmt("%+.2f %% off: no cal_fail within 150 us of inj_en", 100 * off));
    // 32 windows of 256 clk cycles at the new reference (clk = f_ref / 2)
    const double windows_us = 32 * 256 * 2 / f_new * 1e6;
    bench.check(after_us > windows_us && after_us < windows_us + 2,
                fmt("%+.2f %% off: cal_fail %.2f us after inj_en, the 32 lock windows take %.2f us", 100 * off, after_us,
                    windows_us));
    if (loop.pins().cal_fail) bench.calfail_missed_pending = false;
    bench.ref_cycles += loop.ref_edges();
    std::printf("* %s: %+.2f %% off: locked rose %d times, cal_fail %.2f us after inj_en\n", bench.where.c_str(), 100 * off,
                locked_rises, after_us);
  }
}

// The beat's mean frequency error (relative) of a main ring off by `off` (relative, outside the
// lock range) under this injector: its realignment map e -> e + N off - pull(e), wrapped to the
// nearest edge, iterated; the mean advance a period over N.
double beat_error(const Loop& loop, int n, double off) {
  double e = 0, total = 0;
  const int periods = 20000;
  for (int k = 0; k < periods; ++k) {
    const double step = n * off - loop.injector().pull(e);
    total += step;
    e += step;
    e -= std::nearbyint(e);
  }
  return total / periods / n;
}

void case_lol_beat(const Params& p) {
  const int n = 16;
  Harness h(p, options(n), p.t0_c, p.vdd0_v, p.vddh0_v);
  Loop& loop = h.loop();
  const ColdStart cs = cold_start_locked(h);
  if (!cs.locked) return;
  loop.write_reg(reg::kCtrl, 0);   // tracking off: the codes stay
  loop.run_until(loop.now() + 10e-6);
  const double range = p.kappa * loop.injector().error_bound() / n;   // relative, the linear pull's
  const double f_main = loop.main_ring().frequency(drift_factor(p, loop.environment().at(loop.now())));
  // Just outside the lock range: 1.002 times the linear pull's range, widened by 1 % steps (at most
  // 60) until the injector's map, iterated, beats with a mean error of at least 1e-4 (a slip in at
  // most 10^4 / n periods). Next to the map's own edge the beat is too slow to tell from a lock in
  // any run of bounded length: at slow, 1.002 times the range gave a mean error of 1.3e-6, and the
  // loop held lock for the 15.9 ms that the bound gave (docs/failures/logic-bench-lol-beat-edge.md).
  double off = 1.002 * range;
  double e = 0;
  int widened = 0;
  for (; widened <= 60; ++widened, off *= 1.01) {
    const double signed_off = inside_band(p, f_main / (1 + off)) ? off : -off;
    e = std::fabs(beat_error(loop, n, signed_off));
    if (e >= 1e-4) break;
  }
  if (!inside_band(p, f_main / (1 + off))) off = -off;
  const double f_new = f_main / (n * (1 + off));
  std::printf("* %s: offset 1.002 x 1.01^%d times the linear lock range\n", bench.where.c_str(), widened);
  bench.check(e >= 1e-4, "the injector's map beats with a mean error under 1e-4 within 1.002 x 1.01^60 of the range");
  if (!(e >= 1e-4)) return;
  const int bound = int(std::ceil(2.0 / (256 * e))) + 2;
  const double t_move = loop.now();
  loop.reference().set_frequency(f_new);
  const double bound_s = bound * 256 * 2 / f_new + 2 / f_new;
  const bool saw_lol = loop.run_until([&] { return loop.pins().lol != 0; }, t_move + bound_s);
  bench.check(saw_lol, fmt("no lol within %.0f windows (%.2f us) of the move to %+.3f %% off", bound, bound_s * 1e6,
                           100 * off));
  std::printf("* %s: ring %+.3f %% off (lock range %.3f %%), beat's mean error %.3f %%: %s %.2f us after the move "
              "(bound %.2f us)\n",
              bench.where.c_str(), 100 * off, 100 * range, 100 * e, saw_lol ? "lol" : "no lol by",
              (loop.now() - t_move) * 1e6, bound_s * 1e6);
  if (!saw_lol) return;
  loop.write_reg(reg::kCtrl, reg::kTrack);
  const double t_lol = loop.now();
  relock_within(h, t_lol, "not locked again within 150 us of lol", "after locking again");
  check_no_cal_fail(h);
  bench.ref_cycles += loop.ref_edges();
}

// From t_from on, the replica's phase follows phi(t_from) + f_ring (t - t_from) (f_ring = 0: its
// clock stopped; else a ring whose codes no longer change its frequency) until t_to: an action
// every 2 ns (under 16 ring cycles at the fastest ring a block may see) takes out what the ring
// model advanced on its own.
void hold_replica(Loop& loop, double f_ring, double t_from, double t_to) {
  const double phi0 = loop.replica_ring().phase();
  auto act = std::make_shared<std::function<void()>>();
  *act = [&loop, act, phi0, f_ring, t_from, t_to] {
    loop.replica_ring().shift(phi0 + f_ring * (loop.now() - t_from) - loop.replica_ring().phase());
    if (loop.now() + 2e-9 < t_to) loop.schedule(loop.now() + 2e-9, *act);
  };
  loop.schedule(t_from, *act);
}

// The main's and the replica's rises of lol and drops of locked from event `first` on.
void count_losses(Harness& h, std::size_t first, int& lol, int& drops) {
  lol = drops = 0;
  for (std::size_t i = first; i < h.events().size(); ++i) {
    const auto& ev = h.events()[i];
    if (ev.after.lol && !ev.before.lol) ++lol;
    if (!ev.after.locked && ev.before.locked) ++drops;
  }
}

// How a case holds the replica: the frequency its phase follows (0: its clock stopped) and for
// how long, from the time `held` returns (it may run the loop first).
struct ReplicaHold {
  double f_ring, seconds;
};

// N = 16: a cold start that locks, then 100 us; the replica held as `held` says: over that time
// the main stays locked with no lol, fm and fr move by at most one code (`span` names the time),
// and FLAGS shows every bit of `flags_set` (`shown` says what they tell); prints the codes and
// FLAGS; no cal_fail.
void case_replica_held(const Params& p, const std::function<ReplicaHold(Loop&)>& held, const std::string& span,
                       std::uint8_t flags_set, const std::string& shown) {
  const int n = 16;
  Harness h(p, options(n), p.t0_c, p.vdd0_v, p.vddh0_v);
  Loop& loop = h.loop();
  const ColdStart cs = cold_start_locked(h);
  if (!cs.locked) return;
  loop.run_until(loop.now() + 100e-6);
  const ReplicaHold hold = held(loop);
  const CtrlPins before = loop.pins();
  const std::size_t first = h.events().size();
  const double t_hold = loop.now();
  hold_replica(loop, hold.f_ring, t_hold, t_hold + hold.seconds);
  loop.run_until(t_hold + hold.seconds);
  int lol = 0, drops = 0;
  count_losses(h, first, lol, drops);
  const CtrlPins q = loop.pins();
  bench.check(lol == 0 && drops == 0 && q.locked, fmt("lol raised %.0f times, locked dropped %.0f times", lol, drops));
  bench.check(std::abs(int(q.fm) - int(before.fm)) <= 1 && std::abs(int(q.fr) - int(before.fr)) <= 1,
              fmt("fm %.0f -> %.0f, fr moved by %.0f codes in ", before.fm, q.fm, int(q.fr) - int(before.fr)) + span);
  const std::uint8_t flags = loop.read_reg(reg::kFlags);
  bench.check((flags & flags_set) == flags_set, "FLAGS " + hex(flags) + " does not show " + shown);
  std::printf("* %s: fm %d -> %d, fr %d -> %d, FLAGS %s\n", bench.where.c_str(), before.fm, q.fm, before.fr, q.fr,
              hex(flags).c_str());
  check_no_cal_fail(h);
  bench.ref_cycles += loop.ref_edges();
}

// The replica's clock stopped (its phase held still) 100 us after lock, for 300 us.
void case_replica_stops(const Params& p) {
  case_replica_held(
      p, [](Loop&) { return ReplicaHold{0, 300e-6}; }, "300 us", reg::kFlagTrkFault, "the refused window");
}

void case_dead_fine_step(const Params& p) {
  const int n = 16;
  bench.calfail_missed_pending = true;
  Harness h(p, options(n), p.t0_c, p.vdd0_v, p.vddh0_v);
  Loop& loop = h.loop();
  const double target = n / loop.reference().period();
  hold_replica(loop, 1.003 * target, 0, 400e-6);
  const ColdStart cs = cold_start(h);
  bench.check(cs.cal_fail && !cs.locked, "a replica whose fine code moves nothing: no cal_fail before lock");
  if (cs.cal_fail) bench.calfail_missed_pending = false;
  const std::uint8_t flags = loop.read_reg(reg::kFlags);
  bench.check((flags & kFlagCalStep) != 0, "FLAGS " + hex(flags) + " does not show the step estimate");
  // the verification's end: Wait, 3 band and 7 fine windows and the 2048-cycle window, about 66 us
  bench.check(cs.us() > 60 && cs.us() < 70, fmt("cal_fail %.2f us after reset release, expected at Verify (60..70)",
                                                 cs.us()));
  std::printf("* %s: cal_fail %.2f us after reset release, locked %d, FLAGS %s\n", bench.where.c_str(), cs.us(),
              int(cs.locked), hex(flags).c_str());
  bench.ref_cycles += loop.ref_edges();
}

// 100 us after lock the replica's fine code sticks and it runs 0.4 % fast (its frequency then,
// from its phase over 1 us), for 60 replica windows.
void case_stuck_after_lock(const Params& p) {
  const auto stuck = [](Loop& loop) {
    const double phi_a = loop.replica_ring().phase();
    loop.run_until(loop.now() + 1e-6);
    const double f_rep = (loop.replica_ring().phase() - phi_a) / 1e-6;
    return ReplicaHold{1.004 * f_rep, 60 * 2048 * 2 * loop.reference().period()};
  };
  case_replica_held(p, stuck, "60 windows", kFlagNoMove | reg::kFlagTrkFault, "the undone step and the freeze");
}

void case_stop_near_window_end(const Params& p) {
  const int n = 16;
  for (int before_end : {10, 20, 30}) {
    Harness h(p, options(n), p.t0_c, p.vdd0_v, p.vddh0_v);
    Loop& loop = h.loop();
    const ColdStart cs = cold_start_locked(h);
    if (!cs.locked) return;
    double t_inj = -1;
    for (const auto& ev : h.events())
      if (ev.after.inj_en && !ev.before.inj_en) t_inj = ev.t;
    bench.check(t_inj > 0, "no rise of inj_en in the events");
    if (t_inj < 0) return;
    // The replica's windows from inj_en: the counter's start (1 cycle), its 8 cycles of settling
    // and 2048 cycles a window (rtl/emilc_freq_cnt.sv): the k-th ends 2057 + 2048 k cycles on.
    const double t_clk = 2 * loop.reference().period();
    const double t_end = t_inj + (2057 + 2048 * 12) * t_clk;
    loop.run_until(t_end - before_end * t_clk);
    const CtrlPins b = loop.pins();
    hold_replica(loop, 0, loop.now(), loop.now() + 5 * 2048 * t_clk);
    loop.run_until(loop.now() + 5 * 2048 * t_clk);
    const CtrlPins q = loop.pins();
    const std::uint8_t flags = loop.read_reg(reg::kFlags);
    bench.check(q.fm == b.fm && q.fr == b.fr,
                fmt("stopped %.0f cycles before a window's end: fm %.0f -> %.0f", before_end, b.fm, q.fm) +
                    fmt(", fr %.0f -> %.0f", b.fr, q.fr));
    bench.check((flags & reg::kFlagTrkFault) != 0, "FLAGS " + hex(flags) + " does not show the refused window");
    std::printf("* %s: stopped %d cycles before a window's end: fm %d -> %d, fr %d -> %d, FLAGS %s\n",
                bench.where.c_str(), before_end, b.fm, q.fm, b.fr, q.fr, hex(flags).c_str());
    check_no_cal_fail(h);
    bench.ref_cycles += loop.ref_edges();
  }
}

void case_code_end(const Params& p) {
  const int n = 16;
  RampOptions r;   // 0 -> 105 C in 10 ms, with the supply steps
  double g0 = 1;
  {
    Harness probe(p, options(n), 0.0, p.vdd0_v, p.vddh0_v);
    g0 = drift_factor(p, probe.loop().environment().at(0));
  }
  // The codes the ramp's drift walks through at band 0: codes = ln(g(105 C) / g(0 C)) / ln(f(0, 1)
  // / f(0, 0)), the supplies at their starting values. The target sits half of that above fine 0
  // (at least one code), so the ramp takes a code to 0 whatever the parameter file's drift.
  const double g_end = drift_factor(p, Conditions{r.t_end_c, p.vdd0_v, p.vddh0_v});
  const double g_start = drift_factor(p, Conditions{r.t_start_c, p.vdd0_v, p.vddh0_v});
  const double codes = std::log(g_end / g_start) / std::log(p.table.at(0, 1) / p.table.at(0, 0));
  const int fine = std::max(1, static_cast<int>(codes / 2));
  // the target at band 0, that fine code, at 0 C
  const double f_ref = p.table.at(0, fine) * g0 / n;
  bool end_first = false, reached = false, flagged = false;
  run_ramp(p, options(n, f_ref), r, -1, [&](Harness& h, const RampResult& /*result*/) {
    double t_end = -1, t_lol = -1;
    for (const auto& ev : h.events()) {
      if (t_end < 0 && ev.after.inj_en && (ev.after.fm == 0 || ev.after.fr == 0)) t_end = ev.t;
      if (t_lol < 0 && ev.after.lol && !ev.before.lol) t_lol = ev.t;
    }
    reached = t_end > 0;
    end_first = reached && (t_lol < 0 || t_end < t_lol);
    const std::uint8_t flags = h.loop().read_reg(reg::kFlags);
    flagged = (flags & kFlagCodeEnd) != 0;
    std::printf("* %s: target %.5g Hz (band 0 fine %d); a code at 0 at %.3f ms, first lol at %.3f ms, FLAGS %s\n", bench.where.c_str(),
                n * f_ref, fine, t_end * 1e3, t_lol * 1e3, hex(flags).c_str());
    bench.ref_cycles += h.loop().ref_edges();
  });
  bench.check(reached, "no fine code reached 0 with injection on in the ramp");
  bench.check(end_first, "lol came before a fine code reached 0");
  bench.check(flagged, "FLAGS does not show a code at its end");
}

void case_repeated_lol(const Params& p) {
  const int n = 16;
  bench.calfail_missed_pending = true;
  Harness h(p, options(n), p.t0_c, p.vdd0_v, p.vddh0_v);
  Loop& loop = h.loop();
  const double t_release = release_without_injection(h);
  const double t_limit = t_release + 2.1e-3;
  int rises = 0;
  for (int k = 0; k < 40 && loop.now() < t_limit && !loop.pins().cal_fail; ++k) {
    if (!loop.run_until([&] { return loop.pins().inj_en != 0 || loop.pins().cal_fail != 0; }, t_limit)) break;
    if (loop.pins().cal_fail) break;
    ++rises;
    const double f_main = loop.main_ring().frequency(drift_factor(p, loop.environment().at(loop.now())));
    loop.reference().set_frequency(f_main / (n * 1.0003));
    loop.run_until([&] { return loop.pins().inj_en == 0; }, t_limit);
  }
  const bool failed = loop.pins().cal_fail != 0;
  int lol = 0, drops = 0;
  count_losses(h, 0, lol, drops);
  const std::uint8_t flags = loop.read_reg(reg::kFlags);
  const std::uint8_t lolcnt = loop.read_reg(reg::kLolCnt);
  const std::uint8_t cfg = loop.read_reg(kRegLolCfg);
  bench.check(failed, fmt("no cal_fail within 2.1 ms (%.0f losses of lock)", lol));
  if (failed) bench.calfail_missed_pending = false;
  bench.check(lolcnt == 4 && lol == 4, fmt("LOLCNT %.0f, lol rose %.0f times, expected 4 (LOLCFG.max)", lolcnt, lol));
  bench.check((flags & kFlagLolRep) != 0, "FLAGS " + hex(flags) + " does not show the repeated loss");
  bench.check(cfg == 0x74, "LOLCFG reads " + hex(cfg) + ", its reset value is 0x74");
  std::printf("* %s: %d locks, %d losses, cal_fail %s at %.1f us, LOLCNT %d, FLAGS %s\n", bench.where.c_str(), rises,
              lol, failed ? "raised" : "not raised", (loop.now() - t_release) * 1e6, lolcnt, hex(flags).c_str());
  bench.ref_cycles += loop.ref_edges();
}

void case_out_of_band(const Params& p, bool high) {
  const int n = 16;
  // a target 10 % above the highest code (or 10 % below the lowest), and at least 300 MHz x 16
  const double f_ref = high ? std::max(300e6, 1.1 * p.table.fmax() / n) : 0.9 * p.table.fmin() / n;
  bench.calfail_missed_pending = true;   // until it is seen raised
  Harness h(p, options(n, f_ref), p.t0_c, p.vdd0_v, p.vddh0_v);
  Loop& loop = h.loop();
  bench.check(!inside_band(p, n * f_ref), "the target lies inside a band");
  const ColdStart cs = cold_start(h);
  bench.check(cs.cal_fail, fmt("cal_fail not raised for a target of %.4g Hz", n * f_ref));
  bench.check(!cs.locked, "locked to a target outside every band");
  if (cs.cal_fail) bench.calfail_missed_pending = false;
  if (cs.cal_fail) {
    // it holds: cal_fail stays, injection off, no lock
    loop.run_until(loop.now() + 50e-6);
    const CtrlPins q = loop.pins();
    bench.check(q.cal_fail && !q.inj_en && !q.locked && !q.ready, "cal_fail does not hold with injection off");
    bench.check((loop.read_reg(reg::kStatus) & 0x8) != 0, "STATUS does not show cal_fail");
    std::printf("* %s: target %.4g Hz, cal_fail %.2f us after reset release\n", bench.where.c_str(), n * f_ref,
                cs.us());
  }
  bench.ref_cycles += loop.ref_edges();
}

}  // namespace

int main(int argc, char** argv) {
  if (argc < 2) {
    std::fprintf(stderr, "usage: logic_bench PARAMS...\n");
    return 2;
  }
  std::vector<Params> files;
  try {
    for (int i = 1; i < argc; ++i) files.push_back(read_params(argv[i]));
  } catch (const std::exception& error) {
    std::fprintf(stderr, "logic_bench: %s\n", error.what());
    return 1;
  }
  std::printf("* EMILC logic bench: emilc_ctrl (Verilated RTL) closed around the loop model, %d parameter files\n", argc - 1);
  for (std::size_t i = 0; i < files.size(); ++i) {
    const Params& p = files[i];
    const std::string corner = p.corner.empty() ? std::string(argv[i + 1]) : p.corner;
    std::printf("* parameters %s (corner %s, source %s)\n", argv[i + 1], corner.c_str(), p.source.c_str());
    for (int n = 12; n <= 16; ++n) run_case(corner, "coldstart_n" + std::to_string(n), [&] { case_coldstart(p, n); });
    run_case(corner, "ramp", [&] { case_ramp(p); });
    run_case(corner, "supply_step", [&] { case_supply_step(p); });
    run_case(corner, "lol_jump", [&] { case_lol_jump(p); });
    run_case(corner, "registers", [&] { case_registers(p); });
    run_case(corner, "settings_page", [&] { case_settings_page(p); });
    run_case(corner, "search_sweep", [&] { case_search_sweep(p); });
    run_case(corner, "lol_beat", [&] { case_lol_beat(p); });
    run_case(corner, "replica_stops_after_lock", [&] { case_replica_stops(p); });
    run_calfail_case(corner, "false_lock_offset", [&] { case_false_lock(p); });
    run_calfail_case(corner, "dead_fine_step", [&] { case_dead_fine_step(p); });
    run_case(corner, "stuck_after_lock", [&] { case_stuck_after_lock(p); });
    run_case(corner, "stop_near_window_end", [&] { case_stop_near_window_end(p); });
    run_case(corner, "code_end", [&] { case_code_end(p); });
    run_calfail_case(corner, "repeated_lol", [&] { case_repeated_lol(p); });
    for (bool high : {true, false})
      run_calfail_case(corner, high ? "out_of_band_high" : "out_of_band_low", [&] { case_out_of_band(p, high); });
  }
  const double cpu = double(std::clock()) / CLOCKS_PER_SEC;
  std::printf("failures = %d\n", bench.failures);
  std::printf("calfail_raised = %d\n", (!bench.calfail_missed && !bench.calfail_elsewhere) ? 1 : 0);
  std::printf("checks = %d\n", bench.checks);
  std::printf("cases = %d\n", bench.cases);
  std::printf("cpu_s = %.3f\n", cpu);
  if (cpu > 0) std::printf("ref_cycles_per_cpu_s = %.6g\n", double(bench.ref_cycles) / cpu);
  return 0;
}
