// EMILC loop model: one class a block. Each block's equation is in the comment above the line that
// computes it. Units: seconds, hertz, volts, degrees Celsius; phases in cycles (ring UI for the
// rings, reference cycles for the reference).
#pragma once

#include <cmath>
#include <cstdint>
#include <deque>
#include <utility>
#include <vector>

#include "params.hpp"

namespace emilc {

// A piecewise-linear profile v(t) through its breakpoints (t, v); constant before the first and
// after the last. Queried at non-decreasing times mostly, so it keeps a cursor.
class Profile {
 public:
  explicit Profile(double value = 0.0) { points_.push_back({0.0, value}); }
  // Breakpoints must be added in increasing time.
  void add(double t, double v);
  double value(double t) const;
  // The first breakpoint strictly after t, or +inf.
  double next_break(double t) const;
  const std::vector<std::pair<double, double>>& points() const { return points_; }

 private:
  std::size_t segment(double t) const;
  std::vector<std::pair<double, double>> points_;
  mutable std::size_t cursor_ = 0;
};

// The die's temperature and the two supplies.
struct Conditions {
  double temp_c;
  double vdd;
  double vddh;
};

class Environment {
 public:
  Environment(double temp_c, double vdd, double vddh) : temp(temp_c), vdd(vdd), vddh(vddh) {}
  Conditions at(double t) const { return {temp.value(t), vdd.value(t), vddh.value(t)}; }
  double next_break(double t) const {
    return std::min(temp.next_break(t), std::min(vdd.next_break(t), vddh.next_break(t)));
  }
  Profile temp, vdd, vddh;
};

// The ring's frequency factor g(T, vdd, vddh) against the code table's conditions (t0, vdd0,
// vddh0), shared by both rings.
double drift_factor(const Params& p, const Conditions& c);

// Four-stage HBT CML ring as a phase accumulator: dphi/dt = f(t), in ring cycles.
class RingOscillator {
 public:
  RingOscillator(const Params& p, double mismatch, double phi0) : p_(p), mismatch_(mismatch), phi_(phi0) {
    set_code(0, 0);
  }
  void set_code(int band, int fine);
  int band() const { return band_; }
  int fine() const { return fine_; }
  // f = f_table(band, fine) (1 + m) g(T, vdd, vddh)
  double frequency(double g) const { return f_code_ * g; }
  // The code's frequency at the table's conditions, mismatch included.
  double code_frequency() const { return f_code_; }
  double phase() const { return phi_; }
  void shift(double dphi) { phi_ += dphi; }
  // Advances over dt with the drift factor g0, gm, g1 at the start, middle and end (codes fixed):
  // phi += integral of f dt, by Simpson's rule: dt (f0 + 4 fm + f1) / 6
  void advance(double dt, double g0, double gm, double g1) { phi_ += dt * f_code_ * (g0 + 4.0 * gm + g1) / 6.0; }

 private:
  const Params& p_;
  double mismatch_;
  double phi_;
  int band_ = -1, fine_ = -1;
  double f_code_ = 0;
};

// The ring's own frequency settling after its start (its bias and the HBTs' self-heating), as the
// transistor ring of the model bench's curve deck still shows it 50 to 250 ns after its start
// (docs/failures/model-freq-step-creep.md): from t0 on the ring runs at (1 + s(t)) times its
// frequency, s(t) = a (1 - exp(-(t - t0) / tau)), 0 before t0 and when not set. Only the freqstep
// scenario sets it (--creep-ui, --creep-periods), to compare with those transistor runs; the other
// scenarios judge nothing within microseconds of a start, so they leave it off.
class RingSettling {
 public:
  RingSettling() = default;
  RingSettling(double t0, double a, double tau) : t0_(t0), a_(a), tau_(tau) {}
  bool active() const { return a_ != 0; }
  // s(t) = a (1 - exp(-(t - t0) / tau)) for t > t0
  double value(double t) const { return (a_ == 0 || t <= t0_) ? 0.0 : a_ * (1.0 - std::exp(-(t - t0_) / tau_)); }

 private:
  double t0_ = 0, a_ = 0, tau_ = 1;
};

// HBT current injector with the pulse generator ahead of it: realignment of the main ring, by the
// file's measured phase-transfer curve g(e) when it gives one, else linear in kappa.
class Injector {
 public:
  // n_lock is the multiplication factor at which lock_range_pct was measured (16).
  explicit Injector(const Params& p, int n_lock = 16);
  // Reference edge to injection: d = inj_delay_s + inj_delay_per_v (vdd - vdd0) + inj_delay_per_k (T - t0)
  double delay(const Conditions& c) const;
  // The bound of the error the linear pull acts on, in ring UI (0.5: none but the wrap; not used
  // with a curve, whose own saturation is the bound).
  double error_bound() const { return e_bound_; }
  // Whether the realignment follows the file's curve (else linear in kappa).
  bool by_curve() const { return !curve_.empty(); }
  // The lock point's drift with temperature: delta = lock_phase_per_k (T - t0), ring UI.
  double lock_shift(const Conditions& c) const;
  // Realigns the ring at the injection instant (conditions c there); returns the error e before
  // it (ring UI).
  double realign(RingOscillator& ring, const Conditions& c) const;
  // The pull a period for an error e (ring UI): g(e), the curve's or kappa clamp(e, -e_b, e_b).
  double pull(double e) const;

 private:
  double kappa_;
  double e_bound_;
  std::vector<std::pair<double, double>> curve_;   // the file's points with (0, 0), e increasing
  double inj_delay_s_, per_v_, per_k_, vdd0_, t0_;
  double lock_per_k_;
};

// A ring/32 divider (three TSPC divide-by-2 after the CML divide-by-4): its output toggles each
// time the ring's phase passes a further 16 cycles.
class Divider32 {
 public:
  explicit Divider32(double phi0) : next_(std::floor(phi0 / 16.0) * 16.0 + 16.0) {}
  double threshold() const { return next_; }
  bool output() const { return out_; }
  // One toggle: out <- not out, next threshold 16 cycles on.
  void toggle() {
    out_ = !out_;
    next_ += 16.0;
  }

 private:
  double next_;
  bool out_ = false;
};

// The reference: rising edges every 1/f_ref; a phase step delays every later edge, a frequency
// jump changes the period from the next edge on.
class Reference {
 public:
  Reference(double f_ref, double t_first) : period_(1.0 / f_ref), t_next_(t_first) {}
  double next_edge() const { return t_next_; }
  std::int64_t next_index() const { return n_next_; }
  double period() const { return period_; }
  // Called at the edge: moves on to the next one.
  void advance() {
    t_next_ += period_;
    ++n_next_;
  }
  // Delays every edge from the next one on by dt (a phase step of dt / period reference cycles).
  void delay(double dt) { t_next_ += dt; }
  // A new frequency from the edge after the next one on.
  void set_frequency(double f_ref) { period_ = 1.0 / f_ref; }

 private:
  double period_;
  double t_next_;
  std::int64_t n_next_ = 0;
};

// Time for a ring to reach phase phi_target from now (its phase phi at t), given a drift factor
// g(t) function: one Newton step on the Simpson integral after the first estimate.
template <class G>
double time_to_phase(const RingOscillator& ring, double t, double phi_target, const G& g_of) {
  double remaining = phi_target - ring.phase();
  if (remaining <= 0) return t;
  double g0 = g_of(t);
  double dt = remaining / ring.frequency(g0);
  // phi(t + dt) - phi(t) = dt (f0 + 4 f(t + dt/2) + f(t + dt)) / 6; correct dt by the shortfall
  double gm = g_of(t + 0.5 * dt), g1 = g_of(t + dt);
  double gained = dt * ring.code_frequency() * (g0 + 4.0 * gm + g1) / 6.0;
  dt += (remaining - gained) / ring.frequency(g1);
  return t + std::max(dt, 0.0);
}

}  // namespace emilc
