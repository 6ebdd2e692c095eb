// EMILC loop model: measurements of a run.
#include "meas.hpp"

#include <algorithm>
#include <cmath>

namespace emilc {

PhaseStats phase_stats(const std::vector<double>& theta) {
  if (theta.size() < 2) throw ModelError("phase statistics: fewer than two samples");
  PhaseStats s;
  s.samples = theta.size();
  const double theta0 = theta.front();
  double cycle = 0;   // the whole number of cycles the phase error is held at
  for (double value : theta) {
    if (!std::isfinite(value)) throw ModelError("phase statistics: a sample is not finite");
    const double error = value - theta0;
    s.peak_ui = std::max(s.peak_ui, std::fabs(error));
    // a slip: 0.5 UI or more away from the cycle it was held at; it is then held at the nearest
    if (std::fabs(error - cycle) >= 0.5) {
      ++s.slips;
      cycle = std::nearbyint(error);
    }
  }
  return s;
}

PhaseParts phase_parts(const std::vector<double>& theta, const std::vector<double>& realigned) {
  if (theta.size() < 2) throw ModelError("phase parts: fewer than two samples");
  if (realigned.size() != theta.size()) throw ModelError("phase parts: the two sequences differ in length");
  PhaseParts parts;
  double peak = -1;
  for (std::size_t i = 0; i < theta.size(); ++i) {
    if (!std::isfinite(theta[i]) || !std::isfinite(realigned[i])) throw ModelError("phase parts: a sample is not finite");
    const double phase = theta[i] - theta[0];
    const double error = realigned[i] - realigned[0];
    // the delay's drift: what the realigned error leaves of the phase error, less whole cycles
    const double rest = phase - error;
    const double delay = rest - std::nearbyint(rest);
    parts.delay_max_ui = std::max(parts.delay_max_ui, std::fabs(delay));
    if (std::fabs(phase) > peak) {
      peak = std::fabs(phase);
      parts.peak_index = i;
      parts.peak_ui = phase;
      parts.delay_ui = delay;
      parts.realigned_ui = phase - delay;
    }
  }
  return parts;
}

int count_rises(bool initial, const std::vector<bool>& levels) {
  int rises = 0;
  bool last = initial;
  for (bool level : levels) {
    if (level && !last) ++rises;
    last = level;
  }
  return rises;
}

namespace {
double misfit(const std::vector<double>& e, double r) {
  double sum = 0, power = 1;
  for (double value : e) {
    const double d = value - e.front() * power;
    sum += d * d;
    power *= r;
  }
  return sum;
}
}  // namespace

double static_phase(const std::vector<double>& samples, std::size_t last, double tol) {
  if (last < 2) throw ModelError("static phase: fewer than two samples asked for");
  if (samples.size() < last) throw ModelError("static phase: fewer samples than asked for");
  double sum = 0, previous = 0;
  for (std::size_t i = samples.size() - last; i < samples.size(); ++i) {
    if (!std::isfinite(samples[i])) throw ModelError("static phase: a sample is not finite");
    // each sample continued from the one before: x_i - round(x_i - x_(i-1))
    const double x = i == samples.size() - last ? samples[i] : samples[i] - std::nearbyint(samples[i] - previous);
    if (i != samples.size() - last && std::fabs(x - previous) > tol)
      throw ModelError("static phase: not settled (a move of " + std::to_string(x - previous) + " UI a period)");
    sum += x;
    previous = x;
  }
  // the mean, wrapped: m - floor(m + 0.5), in [-0.5, 0.5)
  const double mean = sum / double(last);
  return mean - std::floor(mean + 0.5);
}

double fit_kappa(const std::vector<double>& response) {
  if (response.size() < 3) throw ModelError("kappa fit: fewer than three points");
  for (double value : response)
    if (!std::isfinite(value)) throw ModelError("kappa fit: a point is not finite");
  if (std::fabs(response.front()) < 1e-9) throw ModelError("kappa fit: no step at k = 0");
  // golden-section search of r in [0, 1] for the least squares of e_k - e_0 r^k
  const double golden = (std::sqrt(5.0) - 1.0) / 2.0;
  double lo = 0, hi = 1;
  double x1 = hi - golden * (hi - lo), x2 = lo + golden * (hi - lo);
  double f1 = misfit(response, x1), f2 = misfit(response, x2);
  for (int i = 0; i < 200; ++i) {
    if (f1 < f2) {
      hi = x2;
      x2 = x1;
      f2 = f1;
      x1 = hi - golden * (hi - lo);
      f1 = misfit(response, x1);
    } else {
      lo = x1;
      x1 = x2;
      f1 = f2;
      x2 = lo + golden * (hi - lo);
      f2 = misfit(response, x2);
    }
  }
  // kappa = 1 - r
  return 1.0 - 0.5 * (lo + hi);
}

RampPick pick_ramp(const RampFigures& down, const RampFigures& up) {
  if (!std::isfinite(down.peak_ui) || !std::isfinite(up.peak_ui) || down.peak_ui < 0 || up.peak_ui < 0)
    throw ModelError("ramp figures: a peak phase error is not a finite, non-negative number");
  if (down.lost_lock < 0 || up.lost_lock < 0) throw ModelError("ramp figures: a negative count of lost locks");
  RampPick pick;
  // peak = max(peak_down, peak_up); lost_lock = max(lost_down, lost_up), each on its own
  pick.peak_ui = std::max(down.peak_ui, up.peak_ui);
  pick.peak_dir = up.peak_ui > down.peak_ui ? 1 : up.peak_ui < down.peak_ui ? -1 : 0;
  pick.lost_lock = std::max(down.lost_lock, up.lost_lock);
  pick.lost_lock_dir = up.lost_lock > down.lost_lock ? 1 : up.lost_lock < down.lost_lock ? -1 : 0;
  return pick;
}

}  // namespace emilc
