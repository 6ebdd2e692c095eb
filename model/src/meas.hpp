// EMILC loop model: the measurements the scenarios make of a run. Each throws ModelError when its
// input cannot give the figure (empty, not finite, too short); none returns a number it did not
// compute.
#pragma once

#include <cstdint>
#include <utility>
#include <vector>

#include "params.hpp"

namespace emilc {

// Phase error over an interval, from the phase against the reference sampled at each injection.
struct PhaseStats {
  double peak_ui = 0;   // largest |theta - theta_0|
  int slips = 0;        // cycle slips: the error moved 0.5 UI or more from its whole cycle
  std::size_t samples = 0;
};
PhaseStats phase_stats(const std::vector<double>& theta);

// The phase error's two parts, from the phase against the reference theta and the error that the
// realignment sees (the ring against its nearest edge), both sampled at each injection: theta -
// theta_0 = (e - e_0) + the injection delay's drift (-N (d - d_0) / T_ref) + whole cycles (slips).
struct PhaseParts {
  std::size_t peak_index = 0;  // the first sample of the largest |theta - theta_0|
  double peak_ui = 0;          // theta - theta_0 there, signed
  double delay_ui = 0;         // the delay's drift there: peak_ui - realigned_ui, whole cycles taken off
  double realigned_ui = 0;     // e - e_0 there
  double delay_max_ui = 0;     // the largest |delay's drift| over all samples
};
PhaseParts phase_parts(const std::vector<double>& theta, const std::vector<double>& realigned);

// The static phase of a held loop: the mean of the last `last` samples of a phase (theta, or the
// error that the realignment sees), each continued from the one before across whole cycles, then
// wrapped to [-0.5, 0.5) UI. Throws when there are fewer than `last` samples (last >= 2), when one
// is not finite, or when two neighbours among them differ by more than tol UI (not settled).
double static_phase(const std::vector<double>& samples, std::size_t last, double tol);

// The number of rises (false -> true) in a sequence of levels, the first level given as the
// state before the sequence.
int count_rises(bool initial, const std::vector<bool>& levels);

// A least-squares fit of kappa to a step response e_k = e_0 (1 - kappa)^k, k = 0, 1, ...
// (golden-section search of r = 1 - kappa on [0, 1], e_0 taken as measured).
double fit_kappa(const std::vector<double>& response);

// The ramp's two figures over the two supply directions, each taken on its own: the larger peak
// phase error and the larger count of lost locks, with the direction that gave each (-1 down,
// +1 up, 0 when both directions give the same value).
struct RampFigures {
  int lost_lock = 0;
  double peak_ui = 0;
};
struct RampPick {
  double peak_ui = 0;
  int peak_dir = 0;
  int lost_lock = 0;
  int lost_lock_dir = 0;
};
RampPick pick_ramp(const RampFigures& down, const RampFigures& up);

}  // namespace emilc
