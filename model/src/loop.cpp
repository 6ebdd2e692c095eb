// EMILC loop model: the event queue.
//
// The next event is the earliest of {reference edge, injection, ckm toggle, ckr toggle, profile
// breakpoint, scenario action}; ties go in that order. Between events the rings' phases are
// integrated (Simpson's rule on the drift factor, codes fixed); the dividers' toggles are
// predicted from the rings' phases after every event, since an injection, a code change or a
// profile breakpoint changes them. The controller is evaluated whenever one of its inputs changes,
// and its new codes take effect at once.
#include "loop.hpp"

#include <algorithm>
#include <cmath>
#include <limits>

namespace emilc {

namespace {
constexpr double kInf = std::numeric_limits<double>::infinity();
}

Loop::Loop(const Params& p, Controller& ctrl, Environment env, const LoopConfig& cfg)
    : p_(p),
      ctrl_(ctrl),
      env_(std::move(env)),
      cfg_(cfg),
      main_(p, 0.0, cfg.phase0_ui),
      replica_(p, cfg.replica_mismatch, 0.0),
      inj_(p),
      div_main_(cfg.phase0_ui),
      div_replica_(0.0),
      ref_(cfg.f_ref_hz > 0 ? cfg.f_ref_hz : p.f_ref_hz, 0.0) {
  if (cfg_.f_ref_hz <= 0) cfg_.f_ref_hz = p.f_ref_hz;
  if (cfg_.n < 1) throw ModelError("N must be positive");
  if (!(cfg_.replica_mismatch > -0.5 && cfg_.replica_mismatch < 0.5))
    throw ModelError("replica mismatch out of range");
  if (!(std::fabs(cfg_.replica_drift_per_k) < 1e-3)) throw ModelError("replica drift difference out of range");
  pins_.rst_n = 0;
  evaluate();
  main_.set_code(pins_.cm & 7, pins_.fm & 127);
  replica_.set_code(pins_.cr & 7, pins_.fr & 127);
  g_now_ = g(0.0);
  g_main_now_ = g_now_;
  g_replica_now_ = g_replica(0.0);
  predict();
}

double Loop::theta_now() const {
  // rho at now: the last edge's index plus the fraction of the current period gone
  const double t_last = ref_.next_edge() - ref_.period();
  const double rho = double(ref_.next_index() - 1) + (t_ - t_last) / ref_.period();
  return main_.phase() - cfg_.n * rho;
}

void Loop::force_main(std::optional<std::pair<int, int>> codes, std::optional<bool> inj_en) {
  forced_codes_ = codes;
  forced_inj_ = inj_en;
  if (codes) main_.set_code(codes->first, codes->second);
  else main_.set_code(pins_.cm & 7, pins_.fm & 127);
  predict();
}

void Loop::schedule(double t, std::function<void()> action) {
  if (t < t_) throw ModelError("an action scheduled in the past");
  actions_.push_back({t, action_order_++, std::move(action)});
  // earliest last, ties in the order scheduled
  std::sort(actions_.begin(), actions_.end(), [](const Action& a, const Action& b) {
    return a.t != b.t ? a.t > b.t : a.order > b.order;
  });
}

void Loop::advance_to(double t) {
  if (t <= t_) return;
  const double dt = t - t_;
  const double gm = g(t_ + 0.5 * dt), g1 = g(t);
  if (settling_.active()) {
    const double mm = g_main(t_ + 0.5 * dt), m1 = g_main(t);
    main_.advance(dt, g_main_now_, mm, m1);
    g_main_now_ = m1;
  } else {
    main_.advance(dt, g_now_, gm, g1);
    g_main_now_ = g1;
  }
  if (cfg_.replica_drift_per_k == 0) {
    replica_.advance(dt, g_now_, gm, g1);
    g_replica_now_ = g1;
  } else {
    const double rm = g_replica(t_ + 0.5 * dt), r1 = g_replica(t);
    replica_.advance(dt, g_replica_now_, rm, r1);
    g_replica_now_ = r1;
  }
  t_ = t;
  g_now_ = g1;
  if (!(g_now_ > 0)) throw ModelError("the rings' frequency factor is not positive: check the coefficients");
}

void Loop::set_main_settling(const RingSettling& s) {
  settling_ = s;
  g_main_now_ = g_main(t_);
  predict();
}

void Loop::predict() {
  auto g_of = [this](double t) { return g(t); };
  auto g_m = [this](double t) { return g_main(t); };
  auto g_rep = [this](double t) { return g_replica(t); };
  t_ckm_ = time_to_phase(main_, t_, div_main_.threshold(), g_m);
  t_ckr_ = cfg_.replica_drift_per_k == 0 ? time_to_phase(replica_, t_, div_replica_.threshold(), g_of)
                                          : time_to_phase(replica_, t_, div_replica_.threshold(), g_rep);
}

void Loop::evaluate() {
  const CtrlPins before = pins_;
  ctrl_.eval(pins_);
  ++evals_;
  apply_outputs(before);
}

void Loop::divider_toggle(Divider32& div, std::uint8_t& pin, bool main) {
  div.toggle();
  pin = div.output();
  if (on_divider) on_divider(t_, main, pin);
  evaluate();
}

void Loop::apply_outputs(const CtrlPins& before) {
  // The codes are 3 and 7 bits wide: cm, cr band; fm, fr fine.
  if (!forced_codes_ && (pins_.cm != before.cm || pins_.fm != before.fm)) {
    const double f_old = main_.code_frequency();
    main_.set_code(pins_.cm & 7, pins_.fm & 127);
    // The code kick: a tracking step of the fine code (ready held high across it, injection on)
    // moves the main ring's phase by an extra K in the direction of the step's own shift:
    // phi += K s, s = sign(f_new - f_old) (a faster code makes the ring lead; s = the code's
    // direction where the two frequencies are equal). K = code_kick_ui (>= 0), or, with a kick
    // table, K = the table's signed kick of the step's carry size b = popcount(fm_old xor fm_new)
    // and direction (fine up or down), the nearest measured size above b where b is not measured.
    const bool tracking = pins_.fm != before.fm && before.ready && pins_.ready && pins_.inj_en;
    if (tracking && (p_.code_kick_ui > 0 || !p_.kick_table.empty())) {
      const double f_new = main_.code_frequency();
      const int old_fm = before.fm & 127, new_fm = pins_.fm & 127;
      const int code_dir = new_fm > old_fm ? 1 : -1;
      const double s = f_new > f_old ? 1.0 : f_new < f_old ? -1.0 : double(code_dir);
      double kick = 0;
      if (!p_.kick_table.empty()) {
        const int bits = __builtin_popcount(unsigned(old_fm ^ new_fm));
        kick = p_.kick_for(bits, code_dir);
      } else if (f_new != f_old) {
        kick = p_.code_kick_ui;
      }
      if (kick != 0) {
        main_.shift(kick * s);
        ++code_kicks_;
        predict();
      }
    }
  }
  if (pins_.cr != before.cr || pins_.fr != before.fr) replica_.set_code(pins_.cr & 7, pins_.fr & 127);
  if (on_outputs && (pins_.cm != before.cm || pins_.fm != before.fm || pins_.cr != before.cr ||
                     pins_.fr != before.fr || pins_.inj_en != before.inj_en || pins_.locked != before.locked ||
                     pins_.lol != before.lol || pins_.cal_fail != before.cal_fail || pins_.ready != before.ready))
    on_outputs(t_, before, pins_);
}

void Loop::step(double t_limit) {
  if (++events_ > cfg_.max_events) throw ModelError("event count limit passed");
  const double t_ref = ref_.next_edge();
  const double t_inj = pending_.empty() ? kInf : pending_.front().t;
  const double t_prof = env_.next_break(t_);
  const double t_act = actions_.empty() ? kInf : actions_.back().t;
  Kind kind = Kind::Stop;
  double t_next = t_limit;
  // the earliest; a strict < keeps the first of equal times in the listed order
  const std::pair<double, Kind> candidates[] = {{t_ref, Kind::Ref},   {t_inj, Kind::Inject},
                                                {t_ckm_, Kind::Ckm},  {t_ckr_, Kind::Ckr},
                                                {t_prof, Kind::Profile}, {t_act, Kind::Action}};
  for (const auto& [t, k] : candidates)
    if (t <= t_limit && (kind == Kind::Stop ? t <= t_next : t < t_next)) {
      t_next = t;
      kind = k;
    }
  advance_to(t_next);

  switch (kind) {
    case Kind::Ref: {
      ++ref_edges_;
      // The pulse generator takes inj_en as it is at the rising reference edge (the controller's
      // new value comes a clk-to-q after the clk edge that this same edge makes).
      const bool inject = forced_inj_ ? *forced_inj_ : pins_.inj_en != 0;
      if (inject) {
        const double d = inj_.delay(env_.at(t_));
        // N rho at the injection: N (n + d / T_ref)
        const double n_rho = cfg_.n * (double(ref_.next_index()) + d / ref_.period());
        Pending item{t_ + d, ref_.next_index(), n_rho};
        auto where = std::upper_bound(pending_.begin(), pending_.end(), item,
                                      [](const Pending& a, const Pending& b) { return a.t < b.t; });
        pending_.insert(where, item);
      }
      ref_.advance();
      // clk = ref/2: toggles at every rising reference edge
      pins_.clk ^= 1;
      if (pins_.clk) ++clk_rises_;
      else ++clk_falls_;
      evaluate();
      break;
    }
    case Kind::Inject: {
      const Pending item = pending_.front();
      pending_.pop_front();
      const double theta = main_.phase() - item.n_rho;
      const double e = inj_.realign(main_, env_.at(t_));
      if (on_injection) on_injection({t_, item.n, theta, e});
      break;
    }
    case Kind::Ckm:
      divider_toggle(div_main_, pins_.ckm, true);
      break;
    case Kind::Ckr:
      divider_toggle(div_replica_, pins_.ckr, false);
      break;
    case Kind::Profile:
      break;
    case Kind::Action: {
      auto action = std::move(actions_.back().run);
      actions_.pop_back();
      action();
      break;
    }
    case Kind::Stop:
      break;
  }
  predict();
}

double Loop::next_event_time() const {
  const double t_ref = ref_.next_edge();
  const double t_inj = pending_.empty() ? kInf : pending_.front().t;
  const double t_prof = env_.next_break(t_);
  const double t_act = actions_.empty() ? kInf : actions_.back().t;
  return std::min({t_ref, t_inj, t_ckm_, t_ckr_, t_prof, t_act});
}

void Loop::run_until(double t_end) {
  if (t_end < t_) return;
  // every event at or before t_end; then the phases are brought to t_end
  for (;;) {
    const double earliest = next_event_time();
    if (earliest > t_end) break;
    step(t_end);
  }
  advance_to(t_end);
  predict();
}

bool Loop::run_until(const std::function<bool()>& done, double t_max) {
  if (done()) return true;
  for (;;) {
    const double earliest = next_event_time();
    if (earliest > t_max) {
      advance_to(t_max);
      predict();
      return false;
    }
    step(t_max);
    if (done()) return true;
  }
}

void Loop::set_reset(bool asserted) {
  pins_.rst_n = asserted ? 0 : 1;
  evaluate();
}

void Loop::wait_clk(bool rising, std::uint64_t max_cycles) {
  const std::uint64_t target = (rising ? clk_rises_ : clk_falls_) + 1;
  const double t_max = t_ + (max_cycles + 1) * 2.0 * ref_.period() + 1e-12;
  const bool ok = run_until([&] { return (rising ? clk_rises_ : clk_falls_) >= target; }, t_max);
  if (!ok) throw ModelError("register access: no clk edge");
}

void Loop::write_reg(std::uint8_t addr, std::uint8_t data) {
  wait_clk(false, 4);
  pins_.reg_we = 1;
  pins_.reg_addr = addr & 15;
  pins_.reg_wdata = data;
  evaluate();
  wait_clk(true, 4);    // taken here
  wait_clk(false, 4);
  pins_.reg_we = 0;
  evaluate();
}

std::uint8_t Loop::read_reg(std::uint8_t addr) {
  wait_clk(false, 4);
  pins_.reg_we = 0;
  pins_.reg_addr = addr & 15;
  evaluate();
  wait_clk(true, 4);
  wait_clk(false, 4);
  return pins_.reg_rdata;
}

}  // namespace emilc
