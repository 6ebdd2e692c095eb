// EMILC loop model: the blocks' equations.
#include "blocks.hpp"

#include <algorithm>
#include <limits>

namespace emilc {

void Profile::add(double t, double v) {
  if (!std::isfinite(t) || !std::isfinite(v)) throw ModelError("profile: a breakpoint is not finite");
  if (t < points_.back().first) throw ModelError("profile: breakpoints out of order");
  if (t == points_.back().first)
    points_.back().second = v;   // a breakpoint at the same time replaces the value there
  else
    points_.push_back({t, v});
}

std::size_t Profile::segment(double t) const {
  // The last breakpoint at or before t (0 before the first).
  if (cursor_ >= points_.size()) cursor_ = 0;
  if (points_[cursor_].first > t) cursor_ = 0;
  while (cursor_ + 1 < points_.size() && points_[cursor_ + 1].first <= t) ++cursor_;
  return cursor_;
}

double Profile::value(double t) const {
  std::size_t i = segment(t);
  if (i + 1 >= points_.size() || t <= points_[i].first) return points_[i].second;
  const auto& [ta, va] = points_[i];
  const auto& [tb, vb] = points_[i + 1];
  // v(t) = va + (vb - va) (t - ta) / (tb - ta)
  return va + (vb - va) * (t - ta) / (tb - ta);
}

double Profile::next_break(double t) const {
  std::size_t i = segment(t);
  for (std::size_t j = i; j < points_.size(); ++j)
    if (points_[j].first > t) return points_[j].first;
  return std::numeric_limits<double>::infinity();
}

double drift_factor(const Params& p, const Conditions& c) {
  const double dt = c.temp_c - p.t0_c;
  // g = (1 + tc1 dT + tc2 dT^2) (1 + kvdd (vdd - vdd0)) (1 + kvddh (vddh - vddh0))
  return (1.0 + p.tc1_per_k * dt + p.tc2_per_k2 * dt * dt) * (1.0 + p.kvdd_per_v * (c.vdd - p.vdd0_v)) *
         (1.0 + p.kvddh_per_v * (c.vddh - p.vddh0_v));
}

void RingOscillator::set_code(int band, int fine) {
  if (band == band_ && fine == fine_) return;
  band_ = band;
  fine_ = fine;
  // f_code = f_table(band, fine) (1 + m)
  f_code_ = p_.table.at(band, fine) * (1.0 + mismatch_);
}

Injector::Injector(const Params& p, int n_lock) : kappa_(p.kappa), e_bound_(0.5) {
  if (p.lock_range_pct) {
    // The largest pull a period, kappa e_b, cancels the largest frequency error held, L % of the
    // output at N = n_lock: kappa e_b = n_lock L / 100 UI a period.
    e_bound_ = std::min(0.5, n_lock * (*p.lock_range_pct / 100.0) / kappa_);
  }
  if (!p.realign.empty()) {
    // the measured points and the lock point (0, 0), in increasing e (the parser has checked
    // the order and the signs, so (0, 0) goes between the last negative and the first positive)
    for (const auto& point : p.realign) {
      if (point.first > 0 && (curve_.empty() || curve_.back().first < 0)) curve_.push_back({0.0, 0.0});
      curve_.push_back(point);
    }
  }
  inj_delay_s_ = p.inj_delay_s;
  per_v_ = p.inj_delay_per_v;
  per_k_ = p.inj_delay_per_k;
  vdd0_ = p.vdd0_v;
  t0_ = p.t0_c;
  lock_per_k_ = p.lock_phase_per_k;
}

double Injector::lock_shift(const Conditions& c) const {
  // delta = lock_phase_per_k (T - t0)
  return lock_per_k_ * (c.temp_c - t0_);
}

double Injector::delay(const Conditions& c) const {
  // d = inj_delay_s + inj_delay_per_v (vdd - vdd0) + inj_delay_per_k (T - t0)
  double d = inj_delay_s_ + per_v_ * (c.vdd - vdd0_) + per_k_ * (c.temp_c - t0_);
  if (!(d > 0)) throw ModelError("injection delay not positive at vdd " + std::to_string(c.vdd) + " V, " +
                                 std::to_string(c.temp_c) + " C");
  return d;
}

double Injector::pull(double e) const {
  if (curve_.empty()) {
    // pull = kappa clamp(e, -e_b, e_b)
    return kappa_ * std::clamp(e, -e_bound_, e_bound_);
  }
  // beyond the outermost points the pull is held at its outermost value: g(e) = g(e_1) for
  // e <= e_1, g(e_n) for e >= e_n
  if (e <= curve_.front().first) return curve_.front().second;
  if (e >= curve_.back().first) return curve_.back().second;
  // between the points around e: g = g_a + (g_b - g_a) (e - e_a) / (e_b - e_a)
  const auto above = std::upper_bound(curve_.begin(), curve_.end(), e,
                                      [](double x, const std::pair<double, double>& point) { return x < point.first; });
  const auto& [ea, ga] = *(above - 1);
  const auto& [eb, gb] = *above;
  return ga + (gb - ga) * (e - ea) / (eb - ea);
}

double Injector::realign(RingOscillator& ring, const Conditions& c) const {
  // e = phi - round(phi): the ring's error against its nearest edge at the injection instant
  const double phi = ring.phase();
  const double e = phi - std::nearbyint(phi);
  // e <- e - g(e - delta): g the file's curve, or kappa clamp(e, -e_b, e_b) (thesis Section 2.4.2:
  // theta_out = -kappa theta_e), about the lock point delta = lock_phase_per_k (T - t0), which
  // the curve measured at t0 puts at 0; the difference taken to the nearest whole cycle
  const double x = e - lock_shift(c);
  ring.shift(-pull(x - std::nearbyint(x)));
  return e;
}

}  // namespace emilc
