// EMILC loop model: the scenarios.
#include "scenarios.hpp"

#include <algorithm>
#include <cmath>
#include <string>
#include <tuple>

namespace emilc {

void wait_clk_cycles(Loop& loop, int cycles) {
  const std::uint64_t target = loop.clk_rises() + std::uint64_t(cycles);
  if (!loop.run_until([&] { return loop.clk_rises() >= target; }, loop.now() + (cycles + 1) * 2.0 * loop.reference().period()))
    throw ModelError("no clk edges");
}

Harness::Harness(const Params& p, const RunOptions& o, double temp_c, double vdd, double vddh) : p_(p), opt_(o) {
  if (o.n < 1 || o.n > 31) throw ModelError("N must lie in 1..31 (the NDIV register is 5 bits)");
  LoopConfig cfg;
  cfg.n = o.n;
  cfg.f_ref_hz = o.f_ref_hz > 0 ? o.f_ref_hz : p.f_ref_hz;
  cfg.replica_mismatch = o.replica_mismatch_pct / 100.0;
  cfg.replica_drift_per_k = o.replica_drift_per_k;
  cfg.phase0_ui = o.phase0_ui;
  ctrl_ = make_verilated_controller(o.seed);
  loop_ = std::make_unique<Loop>(p, *ctrl_, Environment(temp_c, vdd, vddh), cfg);
  loop_->on_outputs = [this](double t, const CtrlPins& before, const CtrlPins& after) {
    events_.push_back({t, before, after});
  };
  loop_->on_injection = [this](const InjectionSample& s) {
    if (!recording) return;
    theta.push_back(s.theta);
    theta_t.push_back(s.t);
    theta_n.push_back(s.n);
    error.push_back(s.e);
  };
}

ColdStart cold_start(Harness& h) {
  Loop& loop = h.loop();
  const RunOptions& o = h.options();
  ColdStart result;
  loop.run_until(o.t_release_s);
  loop.set_reset(false);
  result.t_release = loop.now();
  if (o.n != reg::kNdivReset) {
    // the autostart after reset latches the reset N: write N, then start again (after the
    // reset synchroniser has let the registers go, and checked by reading N back)
    wait_clk_cycles(loop, kResetSyncCycles);
    loop.write_reg(reg::kNdiv, std::uint8_t(o.n));
    if (loop.read_reg(reg::kNdiv) != o.n) throw ModelError("cold start: NDIV does not read back as written");
    loop.write_reg(reg::kCtrl, reg::kStart | reg::kTrack);
  }
  loop.run_until([&] { return loop.pins().locked || loop.pins().cal_fail; },
                 result.t_release + o.max_lock_us * 1e-6);
  result.locked = loop.pins().locked;
  result.cal_fail = loop.pins().cal_fail;
  result.t_lock = loop.now();
  result.at_lock = loop.pins();
  return result;
}

RampResult run_ramp(const Params& p, const RunOptions& o, const RampOptions& r, int dir,
                    const std::function<void(Harness&, const RampResult&)>& inspect) {
  if (dir != -1 && dir != 1) throw ModelError("ramp: the supply step direction is -1 or +1");
  if (!(r.ramp_ms > 0) || !(r.vdd_step_ms > 0 && r.vdd_step_ms < r.ramp_ms) ||
      !(r.vddh_step_ms > 0 && r.vddh_step_ms < r.ramp_ms))
    throw ModelError("ramp: the supply steps must fall inside the ramp");
  Harness h(p, o, r.t_start_c, p.vdd0_v, p.vddh0_v);
  Loop& loop = h.loop();
  RampResult result;
  result.start = cold_start(h);
  if (!result.start.locked)
    throw ModelError(std::string("ramp: no lock in the cold start at ") + std::to_string(r.t_start_c) + " C" +
                     (result.start.cal_fail ? " (cal_fail)" : ""));

  const double t_ramp = loop.now() + r.settle_us * 1e-6;
  const double ramp = r.ramp_ms * 1e-3;
  const double edge = 1e-9;   // the supply steps' edge
  Environment& env = loop.environment();
  env.temp.add(t_ramp, r.t_start_c);
  env.temp.add(t_ramp + ramp, r.t_end_c);
  const double t_vdd = t_ramp + r.vdd_step_ms * 1e-3, t_vddh = t_ramp + r.vddh_step_ms * 1e-3;
  env.vdd.add(t_vdd, p.vdd0_v);
  env.vdd.add(t_vdd + edge, p.vdd0_v * (1.0 + dir * r.step_pct / 100.0));
  env.vddh.add(t_vddh, p.vddh0_v);
  env.vddh.add(t_vddh + edge, p.vddh0_v * (1.0 + dir * r.step_pct / 100.0));

  loop.run_until(t_ramp);
  const std::uint64_t edges0 = loop.ref_edges();
  const std::size_t first_event = h.events().size();
  const CtrlPins at_start = loop.pins();
  result.band_start = at_start.cm;
  result.fine_start = at_start.fm;
  const std::uint64_t kicks0 = loop.code_kicks();
  h.recording = true;
  loop.run_until(t_ramp + ramp);
  h.recording = false;
  result.code_kicks = loop.code_kicks() - kicks0;
  result.ref_cycles = loop.ref_edges();
  (void)edges0;
  result.band_end = loop.pins().cm;
  result.fine_end = loop.pins().fm;

  const PhaseStats stats = phase_stats(h.theta);
  result.figures.peak_ui = stats.peak_ui;
  result.slip_events = stats.slips;
  result.peak_error_ui = phase_stats(h.error).peak_ui;
  result.parts = phase_parts(h.theta, h.error);
  result.peak_t_ms = (h.theta_t[result.parts.peak_index] - t_ramp) * 1e3;
  result.fine_min = result.fine_max = at_start.fm;
  // a loss of lock as the controller shows it: lol = 1 or locked = 0 or inj_en = 0
  auto lost = [](const CtrlPins& q) { return q.lol || !q.locked || !q.inj_en; };
  std::vector<bool> loss, lol, fail;
  for (std::size_t i = first_event; i < h.events().size(); ++i) {
    const OutputEvent& ev = h.events()[i];
    loss.push_back(lost(ev.after));
    lol.push_back(ev.after.lol);
    fail.push_back(ev.after.cal_fail);
    if (ev.after.cm != ev.before.cm || ev.after.fm != ev.before.fm) ++result.tracking_steps;
    if (ev.after.fm != ev.before.fm && ev.after.cm == ev.before.cm)
      ++result.fine_steps[{int(ev.after.cm), int(ev.before.fm), int(ev.after.fm)}];
    result.fine_min = std::min<int>(result.fine_min, ev.after.fm);
    result.fine_max = std::max<int>(result.fine_max, ev.after.fm);
  }
  result.flag_events = count_rises(lost(at_start), loss);
  result.lol_events = count_rises(at_start.lol, lol);
  result.cal_fail_events = count_rises(at_start.cal_fail, fail);
  result.figures.lost_lock = result.flag_events + result.slip_events;
  if (inspect) inspect(h, result);
  return result;
}

namespace {

// The codes of a held run: --band B --fine F, or those that the controller finds in a cold start
// at the file's conditions (the reference cycles of that first run are added to *edges).
std::pair<int, int> held_codes(const Params& p, const RunOptions& o, std::optional<int> band, std::optional<int> fine,
                               const std::string& scenario, std::uint64_t* edges) {
  if (band.has_value() != fine.has_value())
    throw ModelError(scenario + ": give both --band and --fine, or neither");
  if (band) {
    if (*band < 0 || *band >= kBands || *fine < 0 || *fine >= kFines) throw ModelError(scenario + ": code out of range");
    return {*band, *fine};
  }
  Harness first(p, o, p.t0_c, p.vdd0_v, p.vddh0_v);
  const ColdStart cs = cold_start(first);
  if (!cs.locked) throw ModelError(scenario + ": no lock in the cold start that finds the codes");
  *edges += first.loop().ref_edges();
  return {cs.at_lock.cm, cs.at_lock.fm};
}

// Holds the main ring (and the replica) at the codes through the controller's manual mode,
// injection on, as the transistor loop holds its preset codes; runs settle_periods reference
// periods recording, and checks that the phase settled to within 1e-4 UI a period over the last
// 20 (else: no lock).
void hold_and_settle(Harness& h, int band, int fine, int settle_periods, const std::string& scenario) {
  Loop& loop = h.loop();
  loop.run_until(h.options().t_release_s);
  loop.set_reset(false);
  wait_clk_cycles(loop, kResetSyncCycles);
  loop.write_reg(reg::kManCm, std::uint8_t(band));
  loop.write_reg(reg::kManFm, std::uint8_t(fine));
  loop.write_reg(reg::kManCr, std::uint8_t(band));
  loop.write_reg(reg::kManFr, std::uint8_t(fine));
  loop.write_reg(reg::kCtrl, reg::kManual | reg::kManInj);
  loop.run_until(loop.now() + 4 * loop.reference().period());
  if (loop.pins().cm != band || loop.pins().fm != fine || !loop.pins().inj_en)
    throw ModelError(scenario + ": the controller's manual mode did not set the codes and injection");
  const double period = loop.reference().period();
  h.recording = true;
  loop.run_until(loop.now() + settle_periods * period);
  if (h.theta.size() < 21) throw ModelError(scenario + ": too few injections before the step");
  for (std::size_t i = h.theta.size() - 20; i < h.theta.size(); ++i)
    if (std::fabs(h.theta[i] - h.theta[i - 1]) > 1e-4)
      throw ModelError(scenario + ": no lock at band " + std::to_string(band) + " fine " + std::to_string(fine) +
                       " (the phase moves " + std::to_string(h.theta[i] - h.theta[i - 1]) + " UI a period)");
}

}  // namespace

StepResult run_step(const Params& p, const RunOptions& o, const StepOptions& s) {
  if (!(std::fabs(s.step_ui) < 0.5) || s.step_ui == 0) throw ModelError("step: --step-ui must be nonzero, |X| < 0.5");
  if (s.periods < 2) throw ModelError("step: --periods must be at least 2");
  if (s.settle_periods < 40) throw ModelError("step: --settle-periods must be at least 40");
  StepResult result;
  std::uint64_t edges_first = 0;
  std::tie(result.band, result.fine) = held_codes(p, o, s.band, s.fine, "step", &edges_first);

  Harness h(p, o, p.t0_c, p.vdd0_v, p.vddh0_v);
  Loop& loop = h.loop();
  hold_and_settle(h, result.band, result.fine, s.settle_periods, "step");
  const double period = loop.reference().period();
  result.static_ui = static_phase(h.theta, 20, 1e-4);
  result.static_error_ui = static_phase(h.error, 20, 1e-4);

  // The step: every reference edge from the next one on, delayed by X / (N f_ref).
  double t_edge = loop.reference().next_edge();
  double t_act = t_edge - 0.5 * period;
  if (t_act < loop.now()) t_act = loop.now();
  std::int64_t n_step = -1;
  const double delay = s.step_ui / (o.n * loop.config().f_ref_hz);
  loop.schedule(t_act, [&] {
    n_step = loop.reference().next_index();
    loop.reference().delay(delay);
  });
  loop.run_until(t_act + (s.periods + 3) * period);
  h.recording = false;
  result.ref_cycles = edges_first + loop.ref_edges();

  // e_k = theta(n_step + k) - theta(n_step - 1)
  std::optional<double> before;
  std::vector<std::optional<double>> after(s.periods + 1);
  for (std::size_t i = 0; i < h.theta.size(); ++i) {
    const std::int64_t k = h.theta_n[i] - n_step;
    if (k == -1) before = h.theta[i];
    if (k >= 0 && k <= s.periods) after[k] = h.theta[i];
  }
  if (!before) throw ModelError("step: no injection just before the step");
  for (int k = 0; k <= s.periods; ++k) {
    if (!after[k]) throw ModelError("step: no injection at k = " + std::to_string(k));
    result.e.push_back(*after[k] - *before);
  }
  result.kappa_fit = fit_kappa(result.e);
  return result;
}

TrimHoldResult run_trimhold(const Params& p, const RunOptions& o, const TrimHoldOptions& t) {
  if (!(t.ramp_ms > 0) || t.settle_us < 0 || t.hold_us < 0)
    throw ModelError("trimhold: --ramp-ms must be positive, --settle-us and --hold-us not negative");
  if (t.settle_periods < 40) throw ModelError("trimhold: --settle-periods must be at least 40");
  TrimHoldResult result;
  Harness h(p, o, t.trim_c, p.vdd0_v, p.vddh0_v);
  Loop& loop = h.loop();
  result.start = cold_start(h);
  if (!result.start.locked)
    throw ModelError("trimhold: no lock in the cold start at " + std::to_string(t.trim_c) + " C" +
                     (result.start.cal_fail ? " (cal_fail)" : ""));
  result.band_trim = result.start.at_lock.cm;
  result.fine_trim = result.start.at_lock.fm;
  // T(t): trim_c until the ramp's start, then linear to temp_c over ramp_ms, then held
  const double t_ramp = loop.now() + t.settle_us * 1e-6;
  const double t_end = t_ramp + t.ramp_ms * 1e-3;
  Environment& env = loop.environment();
  env.temp.add(t_ramp, t.trim_c);
  env.temp.add(t_end, t.temp_c);
  loop.run_until(t_ramp);
  const std::size_t first_event = h.events().size();
  const CtrlPins at_start = loop.pins();
  loop.run_until(t_end + t.hold_us * 1e-6);
  const CtrlPins end = loop.pins();
  result.band = end.cm;
  result.fine = end.fm;
  result.locked_end = end.locked && !end.lol && end.inj_en;
  auto lost = [](const CtrlPins& q) { return q.lol || !q.locked || !q.inj_en; };
  std::vector<bool> loss;
  for (std::size_t i = first_event; i < h.events().size(); ++i) {
    const OutputEvent& ev = h.events()[i];
    loss.push_back(lost(ev.after));
    if (ev.after.cm != ev.before.cm || ev.after.fm != ev.before.fm) ++result.tracking_steps;
  }
  result.flag_events = count_rises(lost(at_start), loss);
  result.ref_cycles = loop.ref_edges();

  // the loop held at those codes at temp_c, as the transistor loop holds its preset codes
  Harness held(p, o, t.temp_c, p.vdd0_v, p.vddh0_v);
  hold_and_settle(held, result.band, result.fine, t.settle_periods, "trimhold");
  result.static_ui = static_phase(held.theta, 20, 1e-4);
  result.static_error_ui = static_phase(held.error, 20, 1e-4);
  result.ref_cycles += held.loop().ref_edges();
  return result;
}

FreqStepResult run_freqstep(const Params& p, const RunOptions& o, const FreqStepOptions& s) {
  if (!(s.step_pct > -2 && s.step_pct < 2) || s.step_pct == 0)
    throw ModelError("freqstep: --fref-step-pct must be nonzero, -2 < X < 2");
  if (s.periods < 4) throw ModelError("freqstep: --periods must be at least 4");
  if (s.settle_periods < 40) throw ModelError("freqstep: --settle-periods must be at least 40");
  if (!std::isfinite(s.creep_ui) || !(std::fabs(s.creep_ui) < 0.1))
    throw ModelError("freqstep: --creep-ui must be a number with |A| < 0.1");
  if (s.creep_ui != 0 && !(s.creep_periods > 0 && std::isfinite(s.creep_periods)))
    throw ModelError("freqstep: --creep-ui needs --creep-periods TAU > 0");
  FreqStepResult result;
  std::uint64_t edges_first = 0;
  std::tie(result.band, result.fine) = held_codes(p, o, s.band, s.fine, "freqstep", &edges_first);

  Harness h(p, o, p.t0_c, p.vdd0_v, p.vddh0_v);
  Loop& loop = h.loop();
  hold_and_settle(h, result.band, result.fine, s.settle_periods, "freqstep");
  const double period = loop.reference().period();

  // The step at the next reference edge n_s: the period from it on is 1 / (f_ref (1 + X / 100)),
  // so edge n_s keeps its time and edge n_s + 1 is the first one at the new timing.
  double t_act = loop.reference().next_edge() - 0.5 * period;
  if (t_act < loop.now()) t_act = loop.now();
  std::int64_t n_step = -1;
  const double f_new = loop.config().f_ref_hz * (1.0 + s.step_pct / 100.0);
  loop.schedule(t_act, [&] {
    n_step = loop.reference().next_index();
    // the start-up settling from the step's edge t_s on: a gain of A (1 - exp(-j / tau)) UI a
    // period j periods on is a frequency factor 1 + s(t), s = A / (f T) (1 - exp(-(t - t_s) / (tau T)))
    if (s.creep_ui != 0) {
      const double t_s = loop.reference().next_edge();
      const double f_t = loop.main_ring().code_frequency() * period;
      loop.set_main_settling(RingSettling(t_s, s.creep_ui / f_t, s.creep_periods * period));
    }
    loop.reference().set_frequency(f_new);
  });
  loop.run_until(t_act + (s.periods + 4) * std::max(period, 1.0 / f_new));
  h.recording = false;
  result.ref_cycles = edges_first + loop.ref_edges();

  // E_K = e(n_s + 1 + K) - e(n_s), each continued from E_{K-1} (the nearest of its whole-cycle
  // images), E_{-1} = 0
  std::optional<double> before;
  std::vector<std::optional<double>> after(s.periods + 1);
  for (std::size_t i = 0; i < h.error.size(); ++i) {
    const std::int64_t k = h.theta_n[i] - n_step - 1;
    if (k == -1) before = h.error[i];
    if (k >= 0 && k <= s.periods) after[k] = h.error[i];
  }
  if (!before) throw ModelError("freqstep: no injection at the step's edge");
  result.e_before_ui = *before;
  double last = 0;
  std::vector<double> track = {0.0};
  for (int k = 0; k <= s.periods; ++k) {
    if (!after[k]) throw ModelError("freqstep: no injection at k = " + std::to_string(k));
    const double raw = *after[k] - *before;
    last = raw - std::nearbyint(raw - last);
    result.e.push_back(last);
    track.push_back(last);
  }
  result.slips = phase_stats(track).slips;
  // settled = (E_{P-3} + E_{P-2} + E_{P-1} + E_P) / 4
  double sum = 0;
  for (std::size_t k = result.e.size() - 4; k < result.e.size(); ++k) sum += result.e[k];
  result.settled_ui = sum / 4.0;
  return result;
}

}  // namespace emilc
