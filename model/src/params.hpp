// EMILC loop model: the parameter file (written by benches/model.py from block benches at a
// corner, read here). The format is in model/README.md; every departure from it is an error.
#pragma once

#include <array>
#include <istream>
#include <map>
#include <optional>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

namespace emilc {

// Any error of the model: bad input, no lock where one is needed, a measurement that cannot be
// made. The command line prints it and exits non-zero.
struct ModelError : std::runtime_error {
  using std::runtime_error::runtime_error;
};

constexpr int kBands = 8;     // band code c[2:0]
constexpr int kFines = 128;   // fine code f[6:0]

// The free-running ring frequency of every (band, fine) code at t0, vdd0, vddh0, from the
// sampled codes of the file: between two sampled fine codes f is linear in fine.
class CodeTable {
 public:
  // Frequency in Hz of a code; band and fine must be in range.
  double at(int band, int fine) const;
  double fmin() const;
  double fmax() const;
  // Filled by the parser from the sampled codes (each band needs fine 0 and 127).
  void set_band(int band, const std::array<double, kFines>& sampled, const std::array<bool, kFines>& present);

 private:
  std::array<std::array<double, kFines>, kBands> f_{};
};

struct Params {
  std::string corner;          // optional, for the record
  std::string source;          // optional, for the record (schematic, extracted, hand-written)
  double f_ref_hz = 0;
  double t0_c = 0;             // the code table's temperature
  double vdd0_v = 0;           // the code table's supplies
  double vddh0_v = 0;
  CodeTable table;
  double tc1_per_k = 0;
  double tc2_per_k2 = 0;       // optional, 0 when absent
  double kvdd_per_v = 0;
  double kvddh_per_v = 0;
  double kappa = 0;
  double inj_delay_s = 0;
  double inj_delay_per_v = 0;
  double inj_delay_per_k = 0;
  std::optional<double> lock_range_pct;  // optional: absent, the lock range is not modelled
  // The measured phase-transfer curve: (e, g(e)) in ring UI, e strictly increasing, at least two
  // points on each side of 0, |e| < 0.5, g of the sign of e, |g| <= |e| + 0.02. Empty: the
  // realignment is linear in kappa.
  std::vector<std::pair<double, double>> realign;
  double code_kick_ui = 0;     // optional, >= 0: the phase step at a tracking step of the fine code
  // The measured kick table: `kick BITS DIR KICK_UI` lines, by carry size (the number of fine-code
  // bits that change, 1..7) and direction (the fine code up or down). KICK_UI is signed against
  // the step's own direction: > 0 the ring's phase moves further the way the step moves it
  // (an overshoot), < 0 first the wrong way. Empty: no table (code_kick_ui, if given, applies).
  std::map<std::pair<int, int>, double> kick_table;   // (bits, +1 up / -1 down) -> kick, UI
  // The kick of a fine step of `bits` changed bits in direction dir (+1 up, -1 down): the table's
  // entry of that size, else of the nearest measured size above it; none: ModelError.
  double kick_for(int bits, int dir) const;
  // optional, UI/K: the injection's lock point moves by lock_phase_per_k (T - t0) (the phase-transfer
  // curve's lock point measured at two temperatures, less the pulse path's delay drift)
  double lock_phase_per_k = 0;
  int code_lines = 0;
};

// Parses a parameter file's text; `name` is used in error messages. Throws ModelError.
Params parse_params(std::istream& in, const std::string& name);
Params read_params(const std::string& path);

}  // namespace emilc
