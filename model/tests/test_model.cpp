// The loop model's own tests: known answers of the blocks and the measurements, both orders
// wherever a worst is picked, and garbled or incomplete input, which must be refused. No
// controller: the loop runs on a FixedController. Usage: test_model CASES_DIR (tests/cases).
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <memory>
#include <optional>
#include <functional>
#include <sstream>
#include <string>
#include <vector>

#include "blocks.hpp"
#include "controller.hpp"
#include "loop.hpp"
#include "meas.hpp"
#include "params.hpp"

using namespace emilc;

namespace {

int failures = 0, checks = 0;
std::string cases;

void check(bool ok, const std::string& what) {
  ++checks;
  if (!ok) {
    ++failures;
    std::printf("FAIL %s\n", what.c_str());
  }
}

void near(double got, double want, double tol, const std::string& what) {
  const bool ok = std::isfinite(got) && std::fabs(got - want) <= tol;
  if (!ok) std::printf("     %s: got %.12g, want %.12g +- %.3g\n", what.c_str(), got, want, tol);
  check(ok, what);
}

void throws(const std::function<void()>& f, const std::string& what) {
  bool thrown = false;
  try {
    f();
  } catch (const ModelError&) {
    thrown = true;
  }
  check(thrown, what + " is refused");
}

// A parameter text with every code at the frequency f_hz (a flat table), so that the ring's
// frequency is known exactly.
std::string flat_params(double f_hz, double kappa, double delay_s, const std::string& extra = "") {
  std::ostringstream s;
  s << "f_ref_hz 2.0e8\nt0_c 27\nvdd0_v 1.2\nvddh0_v 2.5\n";
  for (int band = 0; band < kBands; ++band) s << "code " << band << " 0 " << f_hz << "\ncode " << band << " 127 " << f_hz << "\n";
  s << "tc1_per_k -1.0e-3\nkvdd_per_v 0.02\nkvddh_per_v 0.10\nkappa " << kappa << "\ninj_delay_s " << delay_s
    << "\ninj_delay_per_v -2.0e-10\ninj_delay_per_k 1.0e-12\n" << extra;
  return s.str();
}

Params parse_text(const std::string& text) {
  std::istringstream in(text);
  return parse_params(in, "text");
}

// ---- parameter file ----------------------------------------------------------------------

void test_params_good() {
  const Params p = read_params(cases + "/logic_model_params_good.txt");
  check(p.corner == "tt" && p.source == "hand-written", "corner and source read");
  near(p.kappa, 0.35, 0, "kappa read");
  near(p.f_ref_hz, 2e8, 0, "f_ref read");
  near(p.tc2_per_k2, 0.0, 0, "tc2 absent is 0");
  check(!p.lock_range_pct, "lock range absent is none");
  near(p.table.at(2, 64), 2.0e9, 1, "a sampled code");
  // linear between fine 0 (1.8 GHz) and 64 (2.0 GHz): fine 16 is 1.85 GHz; 64..127 (2.3 GHz)
  near(p.table.at(2, 16), 1.85e9, 1, "interpolated below the middle sample");
  near(p.table.at(2, 127 - 21), 2.0e9 + 0.3e9 * (127 - 21 - 64) / 63.0, 1, "interpolated above it");
  near(p.table.at(0, 127), 1.5e9, 1, "fine 127");
  near(p.table.fmin(), 1.0e9, 1, "fmin");
  near(p.table.fmax(), 4.3e9, 1, "fmax");
  throws([&] { p.table.at(8, 0); }, "band 8 of the table");
  throws([&] { p.table.at(0, 128); }, "fine 128 of the table");
}

void test_params_bad() {
  for (const char* name : {"garbled_number", "missing_kappa", "missing_fine127", "unknown_key", "duplicate_code",
                           "extra_field", "kappa_range", "short_code", "repeated_key", "band_range", "empty",
                           "truncated"})
    throws([&] { read_params(cases + "/logic_model_params_" + name + ".txt"); }, std::string("params ") + name);
  throws([&] { read_params(cases + "/logic_model_params_absent.txt"); }, "a missing parameter file");
  throws([&] { parse_text(flat_params(3.2e9, 0.35, 5e-10, "lock_range_pct -1\n")); }, "a negative lock range");
  throws([&] { parse_text(flat_params(3.2e9, 0.35, -5e-10)); }, "a negative injection delay");
  throws([&] { parse_text(flat_params(-3.2e9, 0.35, 5e-10)); }, "a negative frequency");
  throws([&] { parse_text(flat_params(3.2e9, 0.0, 5e-10)); }, "kappa 0");
  throws([&] { parse_text(flat_params(3.2e9, 0.35, 5e-10, "kappa 0.3\n")); }, "kappa given twice");
  throws([&] { parse_text(flat_params(3.2e9, 0.35, 5e-10, "f_ref_hz nan\n")); }, "a nan");
  throws([&] { parse_text(flat_params(3.2e9, 0.35, 5e-10, "code 1 2.5 3e9\n")); }, "a fractional fine code");
}

// ---- blocks ------------------------------------------------------------------------------

void test_profile() {
  Profile v(1.0);
  v.add(1.0, 1.0);
  v.add(3.0, 5.0);
  near(v.value(0.5), 1.0, 0, "profile before the ramp");
  near(v.value(2.0), 3.0, 1e-15, "profile mid-ramp");
  near(v.value(1.5), 2.0, 1e-15, "profile a quarter in");
  near(v.value(9.0), 5.0, 0, "profile after the ramp");
  near(v.value(2.5), 4.0, 1e-15, "profile three quarters in (after a later query)");
  near(v.next_break(1.0), 3.0, 0, "next breakpoint");
  check(std::isinf(v.next_break(3.0)), "no breakpoint after the last");
  throws([&] { v.add(2.0, 0.0); }, "a breakpoint out of order");
}

void test_drift_and_delay() {
  const Params p = parse_text(flat_params(3.2e9, 0.35, 5e-10, "tc2_per_k2 1e-6\n"));
  // g = (1 + tc1 dT + tc2 dT^2)(1 + kvdd dv)(1 + kvddh dvh), dT = 50, dv = 0.1, dvh = -0.1
  const double g = drift_factor(p, {77.0, 1.3, 2.4});
  near(g, (1 - 0.05 + 1e-6 * 2500) * (1 + 0.002) * (1 - 0.01), 1e-15, "drift factor");
  near(drift_factor(p, {27.0, 1.2, 2.5}), 1.0, 0, "drift factor at the table's conditions");
  const Injector inj(p);
  // d = 5e-10 - 2e-10 (vdd - 1.2) + 1e-12 (T - 27)
  near(inj.delay({77.0, 1.3, 2.5}), 5e-10 - 2e-11 + 5e-11, 1e-22, "injection delay");
  throws([&] { inj.delay({27.0, 4.0, 2.5}); }, "a delay that is not positive");
}

void test_injector_pull() {
  const Params lin = parse_text(flat_params(3.2e9, 0.4, 5e-10));
  const Injector a(lin);
  near(a.error_bound(), 0.5, 0, "no lock range: only the wrap bounds the error");
  near(a.pull(0.3), 0.12, 1e-15, "pull kappa e");
  near(a.pull(-0.3), -0.12, 1e-15, "pull of a negative error");
  // lock range 1 % at N = 16: kappa e_b = 0.16 UI, e_b = 0.4
  const Params bounded = parse_text(flat_params(3.2e9, 0.4, 5e-10, "lock_range_pct 1.0\n"));
  const Injector b(bounded);
  near(b.error_bound(), 0.4, 1e-15, "bound from the lock range");
  near(b.pull(0.45), 0.16, 1e-15, "pull held at kappa e_b");
  near(b.pull(-0.45), -0.16, 1e-15, "pull held at -kappa e_b");
  near(b.pull(0.2), 0.08, 1e-15, "pull inside the bound");
}

// A loop around fixed controller outputs: codes 3/0, injection as given, N = 16.
struct FixedLoop {
  Params p;
  FixedController ctrl;
  std::unique_ptr<Loop> loop;
  std::vector<InjectionSample> samples;
  std::vector<double> ckm_rises, ckr_rises;
  FixedLoop(const std::string& text, bool inj, double phase0, double mismatch = 0, double temp = 27,
            double replica_drift_per_k = 0)
      : p(parse_text(text)) {
    ctrl.outputs.cm = 3;
    ctrl.outputs.fm = 0;
    ctrl.outputs.cr = 3;
    ctrl.outputs.fr = 0;
    ctrl.outputs.inj_en = inj;
    LoopConfig cfg;
    cfg.n = 16;
    cfg.phase0_ui = phase0;
    cfg.replica_mismatch = mismatch;
    cfg.replica_drift_per_k = replica_drift_per_k;
    loop = std::make_unique<Loop>(p, ctrl, Environment(temp, 1.2, 2.5), cfg);
    loop->on_injection = [this](const InjectionSample& s) { samples.push_back(s); };
    loop->on_divider = [this](double t, bool main, bool level) {
      if (level) (main ? ckm_rises : ckr_rises).push_back(t);
    };
  }
};

void test_kappa_decay() {
  for (double kappa : {0.35, 0.2}) {
    // the ring at exactly 16 x 200 MHz; the injection delay 625 ps is two ring cycles, so the
    // first injected error is the start phase 0.3 UI: e_k = 0.3 (1 - kappa)^k
    FixedLoop f(flat_params(3.2e9, kappa, 6.25e-10), true, 0.3);
    f.loop->run_until(20 * 5e-9 + 1e-9);
    check(f.samples.size() == 21, "one injection a reference edge");
    for (std::size_t k = 0; k < f.samples.size(); ++k)
      near(f.samples[k].e, 0.3 * std::pow(1 - kappa, double(k)), 1e-9,
           "decay (1 - kappa)^k at k = " + std::to_string(k) + ", kappa " + std::to_string(kappa));
    // theta = phi - N rho at the injection: rho = n + d / T_ref, N d / T_ref = 2 cycles
    near(f.samples[0].theta, 0.3 + 3.2e9 * 6.25e-10 - 16 * (6.25e-10 / 5e-9), 1e-9, "theta at the first injection");
  }
}

void test_free_running_offset() {
  // f T_ref = 16.02: a held ring's error before realignment settles at 0.02 / kappa
  FixedLoop f(flat_params(3.204e9, 0.35, 6.25e-10), true, 0.0);
  f.loop->run_until(400 * 5e-9);
  const double e_ss = f.samples.back().e;
  near(e_ss, 0.02 / 0.35, 1e-6, "steady error (f T - N) / kappa");
  // free-running: theta gains f T_ref - N = 0.02 UI a period (injection off: no samples)
  FixedLoop g(flat_params(3.204e9, 0.35, 6.25e-10), false, 0.0);
  g.loop->run_until(100e-9);
  check(g.samples.empty(), "no injection with inj_en = 0");
  const double theta0 = g.loop->theta_now();
  g.loop->run_until(100e-9 + 50 * 5e-9);
  near(g.loop->theta_now() - theta0, 50 * 0.02, 1e-9, "free-running ring gains (f T_ref - N) UI a period");
}

void test_phase_step_sign() {
  // a reference delayed by X ring UI makes the ring lead it by X, which then decays
  const double kappa = 0.35, x = 0.2;
  FixedLoop f(flat_params(3.2e9, kappa, 6.25e-10), true, 0.0);
  f.loop->run_until(100 * 5e-9 + 2.5e-9);
  const double before = f.samples.back().theta;
  const std::int64_t n_step = f.loop->reference().next_index();
  f.loop->reference().delay(x / (16 * 2e8));
  f.loop->run_until(f.loop->now() + 10 * 5e-9);
  for (const auto& s : f.samples) {
    if (s.n < n_step) continue;
    const int k = int(s.n - n_step);
    near(s.theta - before, x * std::pow(1 - kappa, k), 1e-9, "step response at k = " + std::to_string(k));
  }
}

void test_lock_range() {
  // lock range 1 % at N = 16, kappa 0.35: the largest pull is 0.16 UI a period
  const std::string range = "lock_range_pct 1.0\n";
  for (auto [offset, should_hold] : {std::pair{0.15, true}, std::pair{0.17, false}, std::pair{-0.15, true},
                                      std::pair{-0.17, false}}) {
    FixedLoop f(flat_params(2e8 * (16 + offset), 0.35, 5e-10, range), true, 0.0);
    f.loop->run_until(2000 * 5e-9);
    std::vector<double> theta;
    for (std::size_t i = 1000; i < f.samples.size(); ++i) theta.push_back(f.samples[i].theta);
    const PhaseStats s = phase_stats(theta);
    check(should_hold ? s.slips == 0 : s.slips >= 8,
          "lock range: a frequency error of " + std::to_string(offset) + " UI a period " +
              (should_hold ? "is held" : "slips") + " (" + std::to_string(s.slips) + " slips)");
  }
}

void test_ckm_period() {
  // 3.2 GHz / 32 = 100 MHz: ckm rises every 10 ns; the replica at +1 % every 10 ns / 1.01
  FixedLoop f(flat_params(3.2e9, 0.35, 5e-10), false, 0.0, 0.01);
  f.loop->run_until(1e-6);
  check(f.ckm_rises.size() > 90, "ckm edges seen");
  for (std::size_t i = 1; i < f.ckm_rises.size(); ++i)
    near(f.ckm_rises[i] - f.ckm_rises[i - 1], 10e-9, 1e-15, "ckm period " + std::to_string(i));
  for (std::size_t i = 1; i < f.ckr_rises.size(); ++i)
    near(f.ckr_rises[i] - f.ckr_rises[i - 1], 10e-9 / 1.01, 1e-15, "ckr period " + std::to_string(i));
  // at 77 C with tc1 = -1e-3: f = 3.2 GHz x 0.95, ckm period 10 ns / 0.95
  FixedLoop hot(flat_params(3.2e9, 0.35, 5e-10), false, 0.0, 0.0, 77.0);
  hot.loop->run_until(1e-6);
  near(hot.ckm_rises.back() - hot.ckm_rises[hot.ckm_rises.size() - 2], 10e-9 / 0.95, 1e-15, "ckm period at 77 C");
  // a temperature ramp, 27 -> 127 C in 10 us: the ckm period follows f(T(t)); f is linear in t,
  // so a period whose middle is at tc is 32 / f(tc) exactly, f(tc) = 3.2 GHz (1 - 1e-3 (T(tc) - 27))
  FixedLoop ramp(flat_params(3.2e9, 0.35, 5e-10), false, 0.0);
  ramp.loop->environment().temp.add(10e-6, 127.0);
  ramp.loop->run_until(10e-6);
  int seen = 0;
  for (std::size_t i = 1; i < ramp.ckm_rises.size(); i += 97) {
    const double tc = 0.5 * (ramp.ckm_rises[i] + ramp.ckm_rises[i - 1]);
    const double f = 3.2e9 * (1 - 1e-3 * (100.0 * tc / 10e-6));
    near(ramp.ckm_rises[i] - ramp.ckm_rises[i - 1], 32 / f, 1e-15, "ckm period mid-ramp at " + std::to_string(tc));
    ++seen;
  }
  check(seen > 5, "ckm periods through the ramp");
}

// ---- measurements ------------------------------------------------------------------------

void test_phase_stats() {
  const PhaseStats a = phase_stats({0.1, 0.15, -0.2, 0.05});
  near(a.peak_ui, 0.3, 1e-15, "peak: the largest distance from the first sample, below it");
  check(a.slips == 0, "no slip");
  const PhaseStats b = phase_stats({0.1, -0.2, 0.45, 0.05});
  near(b.peak_ui, 0.35, 1e-15, "peak above the first sample, after a smaller one below");
  const PhaseStats c = phase_stats({0.0, 0.3, 0.6, 1.0, 1.1, 1.6, 2.0});
  check(c.slips == 2, "two cycle slips counted once each (" + std::to_string(c.slips) + ")");
  const PhaseStats d = phase_stats({0.0, -0.3, -0.6, -1.0, -0.9});
  check(d.slips == 1, "a slip downwards");
  throws([] { phase_stats({}); }, "phase statistics of nothing");
  throws([] { phase_stats({0.1}); }, "phase statistics of one sample");
  throws([] { phase_stats({0.1, NAN, 0.2}); }, "phase statistics with a nan");
}

void test_phase_parts() {
  // phase 0, 0.05, -0.1, 0.12; realigned 0, 0.03, -0.07, 0.05: delay 0, 0.02, -0.03, 0.07
  const PhaseParts a = phase_parts({0.2, 0.25, 0.1, 0.32}, {0.05, 0.08, -0.02, 0.1});
  check(a.peak_index == 3, "parts: the peak is the last sample");
  near(a.peak_ui, 0.12, 1e-12, "parts: the peak, signed");
  near(a.delay_ui, 0.07, 1e-12, "parts: the delay's drift at the peak");
  near(a.realigned_ui, 0.05, 1e-12, "parts: the realigned error at the peak");
  near(a.delay_max_ui, 0.07, 1e-12, "parts: the largest delay drift");
  // the peak below the first sample, the largest delay drift at another sample, and a whole
  // cycle (a slip) in theta that the delay's part does not take: phase 0, 0.04, -0.2, 1.02;
  // realigned 0, -0.05, -0.12, 0.99 -> delay 0, 0.09, -0.08, 0.03 (1.03 less a cycle)
  const PhaseParts b = phase_parts({0.5, 0.54, 0.3, 1.52}, {0.1, 0.05, -0.02, 1.09});
  check(b.peak_index == 3, "parts: a slip is the largest phase error");
  const PhaseParts c = phase_parts({0.5, 0.54, 0.3, 0.45}, {0.1, 0.05, -0.02, 0.1});
  check(c.peak_index == 2, "parts: the peak below the first sample");
  near(c.peak_ui, -0.2, 1e-12, "parts: a negative peak keeps its sign");
  near(c.delay_ui, -0.08, 1e-12, "parts: the delay's drift at a negative peak");
  near(c.realigned_ui, -0.12, 1e-12, "parts: the realigned error at a negative peak");
  near(c.delay_max_ui, 0.09, 1e-12, "parts: the largest delay drift lies before the peak");
  near(b.delay_ui, 0.03, 1e-12, "parts: whole cycles are not the delay's drift");
  // the same two sequences in the other order: the largest delay drift after the peak
  const PhaseParts d = phase_parts({0.5, 0.3, 0.54, 0.45}, {0.1, -0.02, 0.05, 0.1});
  check(d.peak_index == 1, "parts: the peak first");
  near(d.delay_max_ui, 0.09, 1e-12, "parts: the largest delay drift after the peak");
  throws([] { phase_parts({0.1, 0.2}, {0.1}); }, "phase parts of sequences of different lengths");
  throws([] { phase_parts({0.1}, {0.1}); }, "phase parts of one sample");
  throws([] { phase_parts({0.1, NAN}, {0.1, 0.2}); }, "phase parts with a nan");
}

void test_rises() {
  check(count_rises(false, {true, false, true, true, false}) == 2, "two rises");
  check(count_rises(true, {true, false, true}) == 1, "a level high at the start is no rise");
  check(count_rises(false, {}) == 0, "no levels, no rise");
}

void test_fit_kappa() {
  std::vector<double> e, neg;
  for (int k = 0; k <= 20; ++k) {
    e.push_back(0.25 * std::pow(0.7, k));
    neg.push_back(-0.25 * std::pow(0.45, k));
  }
  near(fit_kappa(e), 0.3, 1e-6, "kappa fit of a known decay");
  near(fit_kappa(neg), 0.55, 1e-6, "kappa fit of a negative step");
  throws([] { fit_kappa({0.1, 0.05}); }, "a fit on two points");
  throws([] { fit_kappa({0.0, 0.0, 0.0}); }, "a fit with no step");
  throws([] { fit_kappa({0.1, INFINITY, 0.02}); }, "a fit with an infinite point");
}

void test_static_phase() {
  // settled at +0.30 UI, whole cycles apart: the mean of the last 3, continued, wrapped
  near(static_phase({0.9, 5.3, 6.3, 4.3}, 3, 1e-4), 0.3, 1e-12, "static phase across whole cycles");
  // 0.7 UI wraps to -0.3 (a ring 0.3 UI behind, not 0.7 ahead); the sign is kept
  near(static_phase({2.7, 2.7, 2.7}, 2, 1e-4), -0.3, 1e-12, "static phase wrapped to [-0.5, 0.5)");
  near(static_phase({-0.12, -0.12, -1.12}, 3, 1e-4), -0.12, 1e-12, "a negative static phase");
  // the mean of the last samples, not the last alone: 0.2, 0.2002 within the tolerance
  near(static_phase({0.2, 0.2002}, 2, 1e-3), 0.2001, 1e-12, "the mean of the settled samples");
  throws([] { static_phase({0.1, 0.2, 0.3}, 3, 1e-4); }, "a phase still moving");
  throws([] { static_phase({0.1, 0.1}, 3, 1e-4); }, "fewer samples than asked for");
  throws([] { static_phase({0.1, NAN, 0.1}, 3, 1e-4); }, "a sample that is not a number");
  throws([] { static_phase({0.1}, 1, 1e-4); }, "a static phase of one sample");
}

void test_pick_ramp() {
  // each figure the larger of the two directions, taken on its own, in both orders
  RampPick a = pick_ramp({0, 0.05}, {0, 0.08});
  near(a.peak_ui, 0.08, 0, "the larger peak, up");
  check(a.peak_dir == 1, "the peak's direction, up");
  check(a.lost_lock == 0 && a.lost_lock_dir == 0, "no lost lock either way: a tie");
  RampPick b = pick_ramp({0, 0.08}, {0, 0.05});
  near(b.peak_ui, 0.08, 0, "the larger peak, down");
  check(b.peak_dir == -1, "the peak's direction, down");
  // the larger count in one direction, the larger peak in the other: each from its own
  RampPick c = pick_ramp({1, 0.01}, {0, 0.08});
  check(c.lost_lock == 1 && c.lost_lock_dir == -1, "lost locks down");
  near(c.peak_ui, 0.08, 0, "the peak up although down lost lock");
  check(c.peak_dir == 1, "the peak's direction up although down lost lock");
  RampPick d = pick_ramp({0, 0.08}, {2, 0.01});
  check(d.lost_lock == 2 && d.lost_lock_dir == 1, "lost locks up");
  near(d.peak_ui, 0.08, 0, "the peak down although up lost lock");
  check(d.peak_dir == -1, "the peak's direction down although up lost lock");
  RampPick e = pick_ramp({3, 0.02}, {3, 0.02});
  check(e.peak_dir == 0 && e.lost_lock_dir == 0 && e.lost_lock == 3, "a tie of both");
  throws([] { pick_ramp({0, NAN}, {0, 0.1}); }, "a ramp figure that is nan");
  throws([] { pick_ramp({0, 0.1}, {0, -0.1}); }, "a negative peak");
  throws([] { pick_ramp({-1, 0.1}, {0, 0.1}); }, "a negative count");
}

// ---- the realignment curve ---------------------------------------------------------------

const std::string kCurve =
    "realign -0.4 -0.2\nrealign -0.1 -0.06\nrealign 0.05 0.03\nrealign 0.2 0.1\nrealign 0.45 0.15\n";

void test_realign_curve() {
  const Params p = parse_text(flat_params(3.2e9, 0.6, 5e-10, kCurve));
  check(p.realign.size() == 5, "five realign points read");
  const Injector inj(p);
  check(inj.by_curve(), "the injector follows the curve");
  near(inj.pull(0.0), 0.0, 0, "g through (0, 0)");
  // between (0, 0) and (0.05, 0.03): slope 0.6; between (-0.1, -0.06) and (0, 0): slope 0.6
  near(inj.pull(0.02), 0.012, 1e-15, "g between 0 and the first point above");
  near(inj.pull(-0.05), -0.03, 1e-15, "g between the first point below and 0");
  // between (0.05, 0.03) and (0.2, 0.1): 0.03 + 0.07 (0.1 / 0.15)
  near(inj.pull(0.15), 0.03 + 0.07 * 0.1 / 0.15, 1e-15, "g between two points above");
  near(inj.pull(-0.25), -0.06 - 0.14 * 0.15 / 0.3, 1e-15, "g between two points below");
  near(inj.pull(0.2), 0.1, 1e-15, "g at a point");
  // held beyond the outermost points
  near(inj.pull(0.48), 0.15, 0, "g held above the last point");
  near(inj.pull(-0.45), -0.2, 0, "g held below the first point");
  // the lock range is not applied on top of a curve
  const Params bounded = parse_text(flat_params(3.2e9, 0.6, 5e-10, kCurve + "lock_range_pct 0.1\n"));
  const Injector b(bounded);
  near(b.pull(0.3), 0.1 + 0.05 * 0.1 / 0.25, 1e-15, "no lock-range clamp on a curve");
  // without a curve: linear in kappa
  const Injector lin(parse_text(flat_params(3.2e9, 0.6, 5e-10)));
  check(!lin.by_curve(), "no curve: linear");
  near(lin.pull(0.3), 0.18, 1e-15, "no curve: kappa e");
  // a point at 0 given with g = 0 is the lock point itself
  const Params zero = parse_text(flat_params(3.2e9, 0.6, 5e-10, "realign -0.2 -0.1\nrealign -0.1 -0.05\nrealign 0 0\n"
                                                                 "realign 0.1 0.04\nrealign 0.2 0.08\n"));
  near(Injector(zero).pull(0.05), 0.02, 1e-15, "a given lock point");
  near(Injector(zero).pull(-0.15), -0.075, 1e-15, "below a given lock point");
}

void test_realign_curve_refused() {
  const std::string two_each = "realign -0.2 -0.1\nrealign -0.1 -0.05\nrealign 0.1 0.05\n";
  const std::vector<std::pair<std::string, std::string>> bad = {
      {"realign -0.2 -0.1\nrealign -0.1 -0.05\nrealign 0.1 0.05\n", "one point above 0"},
      {"realign -0.1 -0.05\nrealign 0.1 0.05\nrealign 0.2 0.1\n", "one point below 0"},
      {two_each + "realign 0.1 0.06\n", "a repeated E"},
      {two_each + "realign 0.3 0.1\nrealign 0.2 0.08\n", "E decreasing"},
      {two_each + "realign 0.5 0.2\n", "E at 0.5"},
      {"realign -0.5 -0.2\n" + two_each + "realign 0.2 0.1\n", "E at -0.5"},
      {two_each + "realign 0.2 -0.05\n", "G of the other sign"},
      {two_each + "realign 0.2 0\n", "G of 0 at E not 0"},
      {two_each + "realign 0.2 0.43\n", "|G| over 2 |E| + 0.02"},
      {"realign -0.2 -0.1\nrealign -0.1 -0.05\nrealign 0 0.01\nrealign 0.1 0.05\nrealign 0.2 0.1\n", "G not 0 at E = 0"},
      {two_each + "realign 0.2\n", "a realign line short of a field"},
      {two_each + "realign 0.2 0.1 0.3\n", "a realign line with an extra field"},
      {two_each + "realign 0.2 x\n", "a garbled G"},
      {"code_kick_ui -0.01\n", "a negative code kick"},
      {"code_kick_ui 0.01\ncode_kick_ui 0.02\n", "code_kick_ui given twice"},
      {"code_kick_ui\n", "code_kick_ui without a value"},
  };
  for (const auto& [text, what] : bad) throws([&] { parse_text(flat_params(3.2e9, 0.35, 5e-10, text)); }, what);
  const Params ok = parse_text(flat_params(3.2e9, 0.35, 5e-10, two_each + "realign 0.2 0.1\ncode_kick_ui 0.01\n"));
  check(ok.realign.size() == 4, "two points on each side read");
  near(ok.code_kick_ui, 0.01, 0, "code_kick_ui read");
  near(parse_text(flat_params(3.2e9, 0.35, 5e-10)).code_kick_ui, 0.0, 0, "code_kick_ui absent is 0");
  // an over-pulling injection (kappa above 1, a curve point with |G| > |E|) converges and is read
  const Params over = parse_text(flat_params(3.2e9, 1.25, 5e-10, "realign -0.2 -0.1\nrealign -0.03 -0.04\n"
                                                                  "realign 0.03 0.04\nrealign 0.2 0.1\n"));
  near(over.kappa, 1.25, 0, "kappa 1.25 read");
  near(Injector(over).pull(0.03), 0.04, 1e-15, "an over-pull point read");
}

void test_realign_by_curve_in_the_loop() {
  // the ring at exactly 16 x 200 MHz, the first injected error 0.3 UI (as in kappa_decay):
  // e_{k+1} = e_k - g(e_k) with the curve's g
  FixedLoop f(flat_params(3.2e9, 0.6, 6.25e-10, kCurve), true, 0.3);
  f.loop->run_until(12 * 5e-9 + 1e-9);
  const Injector inj(f.p);
  double e = 0.3;
  check(f.samples.size() == 13, "one injection a reference edge (curve)");
  for (std::size_t k = 0; k < f.samples.size(); ++k) {
    near(f.samples[k].e, e, 1e-9, "the curve's recursion at k = " + std::to_string(k));
    e -= inj.pull(e);
  }
  // and not the linear decay with kappa (0.6): after one injection 0.3 - 0.12 = 0.18, not 0.12
  near(f.samples[1].e, 0.18, 1e-9, "the curve's first realignment");
}

// ---- the code kick -----------------------------------------------------------------------

// A loop on a fixed controller, injecting, ready and locked as given, at band 3 fine 64 (3.2004
// GHz: every band runs from 3.15 to 3.25 GHz); after 40 reference periods the fine code steps
// to `fine`. Returns every injection's sample.
std::vector<InjectionSample> kick_run(double kick, int fine, bool ready, const std::string& table = "") {
  std::ostringstream text;
  text << "f_ref_hz 2.0e8\nt0_c 27\nvdd0_v 1.2\nvddh0_v 2.5\n";
  for (int band = 0; band < kBands; ++band) text << "code " << band << " 0 3.15e9\ncode " << band << " 127 3.25e9\n";
  text << "tc1_per_k 0\nkvdd_per_v 0\nkvddh_per_v 0\nkappa 0.4\ninj_delay_s 6.25e-10\ninj_delay_per_v 0\n"
          "inj_delay_per_k 0\n";
  if (table.empty()) text << "code_kick_ui " << kick << "\n";
  else text << table;
  FixedLoop f(text.str(), true, 0.0);
  f.ctrl.outputs.fm = 64;
  f.ctrl.outputs.ready = ready;
  f.ctrl.outputs.locked = ready;
  f.loop->force_main(std::nullopt, std::nullopt);
  f.loop->run_until(40 * 5e-9 + 2.5e-9);   // settled within 1e-7 of its steady error
  f.ctrl.outputs.fm = std::uint8_t(fine);   // taken at the next evaluation (the next event)
  f.loop->run_until(f.loop->now() + 12 * 5e-9);
  return f.samples;
}

void test_code_kick() {
  const double kick = 0.05, kappa = 0.4;
  for (int fine : {65, 63}) {
    const std::vector<InjectionSample> with = kick_run(kick, fine, true), without = kick_run(0.0, fine, true);
    check(with.size() == without.size() && with.size() > 45, "the same injections with and without the kick");
    // the difference is the kick, realigned linearly: X s (1 - kappa)^k from the first injection
    // after the code step, s = +1 for the faster code (65), -1 for the slower (63)
    const double sign = fine > 64 ? 1.0 : -1.0;
    int first = -1;
    for (std::size_t i = 0; i < with.size(); ++i) {
      const double diff = with[i].theta - without[i].theta;
      if (first < 0 && std::fabs(diff) > 1e-9) first = int(i);
      if (first >= 0)
        near(diff, sign * kick * std::pow(1 - kappa, double(int(i) - first)), 1e-9,
             "the kick of a step to fine " + std::to_string(fine) + ", injection " + std::to_string(i - first));
    }
    check(first == 41, "the kick shows at the first injection after the step to fine " + std::to_string(fine) +
                           " (" + std::to_string(first) + ")");
  }
  // no kick outside tracking (ready low): the same run with and without it
  const std::vector<InjectionSample> idle = kick_run(kick, 65, false), plain = kick_run(0.0, 65, false);
  double largest = 0;
  for (std::size_t i = 0; i < idle.size() && i < plain.size(); ++i)
    largest = std::max(largest, std::fabs(idle[i].theta - plain[i].theta));
  check(idle.size() == plain.size() && largest == 0.0, "no kick with ready low");
}

// ---- the kick table, the lock point's drift, the replica's drift difference ----------------

void test_kick_table_parsing() {
  const std::string table = "kick 2 up -0.03\nkick 2 down -0.04\nkick 4 down +0.06\nkick 7 up -0.12\nkick 7 down -0.09\n";
  const Params p = parse_text(flat_params(3.2e9, 0.35, 5e-10, table));
  check(p.kick_table.size() == 5, "five kick entries read");
  near(p.kick_for(2, 1), -0.03, 0, "a measured size up");
  near(p.kick_for(2, -1), -0.04, 0, "the same size down");
  // a size not measured takes the nearest measured size above it, in its own direction
  near(p.kick_for(1, 1), -0.03, 0, "1 bit up takes 2 bits up");
  near(p.kick_for(3, -1), 0.06, 0, "3 bits down takes 4 bits down");
  near(p.kick_for(3, 1), -0.12, 0, "3 bits up takes 7 bits up (no 4 up)");
  near(p.kick_for(5, -1), -0.09, 0, "5 bits down takes 7 bits down");
  const Params small = parse_text(flat_params(3.2e9, 0.35, 5e-10, "kick 2 up 0.01\nkick 4 down 0.02\n"));
  throws([&] { small.kick_for(5, -1); }, "a step larger than every measured size");
  near(small.kick_for(1, -1), 0.02, 0, "1 bit down takes 4 bits down");
  throws([&] { small.kick_for(3, 1); }, "a step up larger than every measured size up");
  const std::vector<std::pair<std::string, std::string>> bad = {
      {"kick 2 up\n", "a kick line short of a field"},
      {"kick 2 up 0.1 0.2\n", "a kick line with an extra field"},
      {"kick 2 up x\n", "a garbled kick"},
      {"kick 2.5 up 0.1\n", "a size that is not whole"},
      {"kick 0 up 0.1\n", "a size of 0 bits"},
      {"kick 8 up 0.1\n", "a size of 8 bits (the fine code has 7)"},
      {"kick 2 sideways 0.1\n", "a direction that is neither up nor down"},
      {"kick 2 up 0.5\n", "a kick of 0.5 UI"},
      {"kick 2 up 0.1\nkick 2 up 0.2\n", "a kick given twice"},
      {"kick 2 up 0.1\ncode_kick_ui 0.05\n", "a kick table beside code_kick_ui"},
      {"lock_phase_per_k x\n", "a garbled lock_phase_per_k"},
      {"lock_phase_per_k 1e-4\nlock_phase_per_k 2e-4\n", "lock_phase_per_k given twice"},
  };
  for (const auto& [text, what] : bad) throws([&] { parse_text(flat_params(3.2e9, 0.35, 5e-10, text)); }, what);
}

void test_kick_table_in_the_loop() {
  // unequal kicks for the two steps, each with its own sign: 64 -> 65 is 1 bit up (the faster
  // code), kicked -0.05 against its direction: the ring first lags by 0.05; 64 -> 63 is 7 bits
  // down (the slower code), kicked -0.03 against its own direction (down): the ring leads by 0.03
  const std::string table = "kick 1 up -0.05\nkick 7 down -0.03\nkick 7 up 0.2\nkick 1 down 0.2\n";
  const double kappa = 0.4;
  for (auto [fine, want] : {std::pair{65, -0.05}, std::pair{63, 0.03}}) {
    const std::vector<InjectionSample> with = kick_run(0, fine, true, table), without = kick_run(0.0, fine, true);
    check(with.size() == without.size() && with.size() > 45, "the same injections with and without the table");
    int first = -1;
    for (std::size_t i = 0; i < with.size(); ++i) {
      const double diff = with[i].theta - without[i].theta;
      if (first < 0 && std::fabs(diff) > 1e-9) first = int(i);
      if (first >= 0)
        near(diff, want * std::pow(1 - kappa, double(int(i) - first)), 1e-9,
             "the table's kick of a step to fine " + std::to_string(fine) + ", injection " + std::to_string(i - first));
    }
    check(first == 41, "the table's kick shows at the first injection after the step to fine " + std::to_string(fine));
  }
  // 64 -> 67 is 2 bits up: the table has no 2 up and nothing larger up but 7: 0.2
  const std::vector<InjectionSample> two = kick_run(0, 67, true, table), plain = kick_run(0.0, 67, true);
  near(two[41].theta - plain[41].theta, 0.2, 1e-9, "a 2-bit step up takes the 7-bit entry up");
  // a table without any size at or above the step's: the run fails
  throws([&] { kick_run(0, 63, true, "kick 2 down 0.01\nkick 2 up 0.01\n"); }, "a 7-bit step with a table up to 2 bits");
}

void test_lock_point_drift() {
  // held at 3.2 GHz (no drift) at 77 C with lock_phase_per_k 4e-4 UI/K: the injection pulls the
  // error to the lock point delta = 4e-4 x 50 = 0.02 UI (not 0), from either side
  for (double per_k : {4e-4, -6e-4}) {
    const std::string extra = "lock_phase_per_k " + std::to_string(per_k) + "\n";
    for (double start : {0.3, -0.2}) {
      std::string text = flat_params(3.2e9, 0.35, 6.25e-10, extra);
      // no ring drift with temperature, so that only the lock point moves
      text.replace(text.find("tc1_per_k -1.0e-3"), 17, "tc1_per_k 0");
      FixedLoop f(text, true, start, 0, 77.0);
      f.loop->run_until(200 * 5e-9);
      near(f.samples.back().e, per_k * 50, 1e-6,
           "the lock point at 77 C, " + std::to_string(per_k) + " UI/K, from " + std::to_string(start));
      // at t0 the lock point is 0
      FixedLoop g(text, true, start, 0, 27.0);
      g.loop->run_until(200 * 5e-9);
      near(g.samples.back().e, 0.0, 1e-6, "the lock point at t0");
    }
  }
}

void test_replica_drift_difference() {
  // free-running rings (tc1 -1e-3/K), at 77 C: the main at 3.2 GHz (1 - 0.05), the replica
  // with a drift difference of +2e-4/K: 3.2 GHz (1 - 0.05)(1 + 0.01). ckm and ckr rise every
  // 32 ring cycles.
  for (double diff : {2e-4, -3e-4}) {
    FixedLoop f(flat_params(3.2e9, 0.35, 5e-10), false, 0.0, 0, 77.0, diff);
    f.loop->run_until(2e-6);
    const double f_main = 3.2e9 * 0.95, f_rep = f_main * (1 + diff * 50);
    check(f.ckm_rises.size() > 100 && f.ckr_rises.size() > 100, "the dividers toggle");
    const double pm = (f.ckm_rises.back() - f.ckm_rises[10]) / double(f.ckm_rises.size() - 11);
    const double pr = (f.ckr_rises.back() - f.ckr_rises[10]) / double(f.ckr_rises.size() - 11);
    near(pm, 32 / f_main, 1e-15, "the main ring's ckm period with a drift difference");
    near(pr, 32 / f_rep, 1e-15, "the replica's ckr period with a drift difference " + std::to_string(diff));
  }
  // at t0 the difference is 0
  FixedLoop g(flat_params(3.2e9, 0.35, 5e-10), false, 0.0, 0, 27.0, 2e-4);
  g.loop->run_until(1e-6);
  near((g.ckr_rises.back() - g.ckr_rises[5]) / double(g.ckr_rises.size() - 6), 1e-8, 1e-16, "no difference at t0");
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    std::fprintf(stderr, "usage: test_model CASES_DIR\n");
    return 2;
  }
  cases = argv[1];
  const std::vector<std::pair<const char*, void (*)()>> tests = {
      {"params_good", test_params_good},   {"params_bad", test_params_bad},
      {"profile", test_profile},           {"drift_and_delay", test_drift_and_delay},
      {"injector_pull", test_injector_pull}, {"kappa_decay", test_kappa_decay},
      {"free_running_offset", test_free_running_offset}, {"phase_step_sign", test_phase_step_sign},
      {"lock_range", test_lock_range},     {"ckm_period", test_ckm_period},
      {"phase_stats", test_phase_stats},   {"phase_parts", test_phase_parts}, {"rises", test_rises},
      {"fit_kappa", test_fit_kappa},       {"static_phase", test_static_phase}, {"pick_ramp", test_pick_ramp},
      {"realign_curve", test_realign_curve}, {"realign_curve_refused", test_realign_curve_refused},
      {"realign_by_curve_in_the_loop", test_realign_by_curve_in_the_loop}, {"code_kick", test_code_kick},
      {"kick_table_parsing", test_kick_table_parsing}, {"kick_table_in_the_loop", test_kick_table_in_the_loop},
      {"lock_point_drift", test_lock_point_drift}, {"replica_drift_difference", test_replica_drift_difference}};
  for (const auto& [name, test] : tests) {
    const int before = failures;
    try {
      test();
    } catch (const std::exception& error) {
      ++failures;
      std::printf("FAIL %s: unexpected exception: %s\n", name, error.what());
    }
    std::printf("%s %s\n", failures == before ? "ok  " : "FAIL", name);
  }
  std::printf("%d checks, %d failed\n", checks, failures);
  return failures == 0 ? 0 : 1;
}
