// EMILC loop model: the scenarios of the command line and of the logic bench, on the Verilated
// controller: a harness that owns one loop and records what it does, the cold start, the ramp
// and the phase step.
#pragma once

#include <cstdint>
#include <functional>
#include <map>
#include <tuple>
#include <memory>
#include <optional>
#include <vector>

#include "controller.hpp"
#include "loop.hpp"
#include "meas.hpp"
#include "params.hpp"

namespace emilc {

// Register addresses of emilc_ctrl (rtl/emilc_pkg.sv) and the CTRL bits (rtl/emilc_regs.sv).
namespace reg {
constexpr std::uint8_t kCtrl = 0x0, kNdiv = 0x1, kStatus = 0x2, kManCm = 0x3, kManFm = 0x4, kManCr = 0x5,
                       kManFr = 0x6, kCm = 0x7, kFm = 0x8, kCr = 0x9, kFr = 0xA, kOffset = 0xB, kLolCnt = 0xC,
                       kTrkCnt = 0xD, kFlags = 0xE;
// FLAGS bits: tracking refused a replica window (frozen), tracking re-measured the fine step
constexpr std::uint8_t kFlagTrkFault = 1 << 0, kFlagTrkStep = 1 << 1;
constexpr std::uint8_t kStart = 1 << 0, kManual = 1 << 1, kManInj = 1 << 2, kTrack = 1 << 3;
constexpr int kNdivReset = 16;
}  // namespace reg

// The clk domain leaves reset two clk edges after rst_n rises (rtl/emilc_rst_sync.sv): register
// accesses wait this many clk cycles after the release.
constexpr int kResetSyncCycles = 4;
void wait_clk_cycles(Loop& loop, int cycles);

struct RunOptions {
  int n = 16;
  double f_ref_hz = 0;                // 0: the file's
  double replica_mismatch_pct = 0;
  double replica_drift_per_k = 0;     // the main-to-replica drift difference, per K (LoopConfig)
  double phase0_ui = 0.3;
  double max_lock_us = 400;
  std::uint32_t seed = 1;             // Verilator's random values before reset
  double t_release_s = 201.3e-9;      // reset release, between reference edges
};

// A controller's output change, with the time.
struct OutputEvent {
  double t;
  CtrlPins before, after;
};

// One loop on the Verilated controller, at a temperature and supplies (profiles added later).
class Harness {
 public:
  Harness(const Params& p, const RunOptions& o, double temp_c, double vdd, double vddh);
  Loop& loop() { return *loop_; }
  const RunOptions& options() const { return opt_; }
  const std::vector<OutputEvent>& events() const { return events_; }
  // Phase against the reference at each injection while recording.
  std::vector<double> theta;
  std::vector<double> theta_t;
  std::vector<std::int64_t> theta_n;   // the reference edge of each sample
  std::vector<double> error;           // the error realigned (against the ring's nearest edge)
  bool recording = false;

 private:
  const Params& p_;
  RunOptions opt_;
  std::unique_ptr<Controller> ctrl_;
  std::unique_ptr<Loop> loop_;
  std::vector<OutputEvent> events_;
};

struct ColdStart {
  bool locked = false;
  bool cal_fail = false;
  double t_release = 0, t_lock = 0;
  double us() const { return (t_lock - t_release) * 1e6; }
  CtrlPins at_lock;
};
// Releases reset, writes NDIV and CTRL.start when N is not the reset value, and runs until locked
// or cal_fail, or max_lock_us.
ColdStart cold_start(Harness& h);

struct RampOptions {
  double t_start_c = 0, t_end_c = 105, ramp_ms = 10, settle_us = 20;
  double vdd_step_ms = 3, vddh_step_ms = 6, step_pct = 1;
};
struct RampResult {
  ColdStart start;
  RampFigures figures;       // lost_lock, peak_ui
  int lol_events = 0, slip_events = 0, flag_events = 0, tracking_steps = 0;
  int band_start = 0, fine_start = 0, band_end = 0, fine_end = 0;
  int fine_min = 0, fine_max = 0;   // the main ring's fine code's extremes during the ramp
  double peak_error_ui = 0;         // the part of the phase error that the realignment sees
  PhaseParts parts;                 // the peak's two parts and the largest delay drift
  double peak_t_ms = 0;             // the peak's time from the ramp's start
  int cal_fail_events = 0;
  std::uint64_t code_kicks = 0;     // code kicks during the ramp (code_kick_ui or the kick table)
  std::uint64_t ref_cycles = 0;
  // the main ring's fine-code changes during the ramp: (band, fine before, fine after) -> count
  std::map<std::tuple<int, int, int>, int> fine_steps;
};
// dir = -1: both supply steps down; +1: both up. inspect, if given, sees the harness at the
// ramp's end (the logic bench reads registers there).
RampResult run_ramp(const Params& p, const RunOptions& o, const RampOptions& r, int dir,
                    const std::function<void(Harness&, const RampResult&)>& inspect = {});

struct StepOptions {
  std::optional<int> band, fine;
  double step_ui = 0.25;
  int periods = 20;
  int settle_periods = 400;
};
struct StepResult {
  std::vector<double> e;        // e_k, k = 0 .. periods
  double kappa_fit = 0;
  double static_ui = 0;         // the held loop's settled theta before the step (static_phase, last 20)
  double static_error_ui = 0;   // the settled error that the realignment sees there
  int band = 0, fine = 0;
  std::uint64_t ref_cycles = 0;
};
StepResult run_step(const Params& p, const RunOptions& o, const StepOptions& s);

// The reference frequency step: the loop held as in run_step, settled, then from the next
// reference edge on the reference runs at f_ref (1 + X / 100) and stays there.
struct FreqStepOptions {
  std::optional<int> band, fine;
  double step_pct = 0;          // X: -2 < X < 2, X != 0
  int periods = 20;
  int settle_periods = 400;
  // the main ring's start-up settling from the step's edge on (RingSettling): its free-running
  // gain a period rises by creep_ui (1 - exp(-j / creep_periods)) UI, j reference periods after
  // the step's edge, as the transistor ring of the comparison does (0: none)
  double creep_ui = 0;          // |A| < 0.1 UI a period
  double creep_periods = 0;     // > 0 where creep_ui is given
};
struct FreqStepResult {
  // E_K, K = 0 .. periods: the error that the realignment sees at the injection of the K-th
  // reference edge a new period after the step's edge, less its value at the step's edge (the
  // last edge on the old timing); continued across whole cycles (no wrap)
  std::vector<double> e;
  double settled_ui = 0;        // the mean of the last 4 E_K
  double e_before_ui = 0;       // the error at the step's edge (the settled one of the old frequency)
  int slips = 0;                // cycle slips of E over K (phase_stats)
  int band = 0, fine = 0;
  std::uint64_t ref_cycles = 0;
};
FreqStepResult run_freqstep(const Params& p, const RunOptions& o, const FreqStepOptions& s);

// The codes that the tracking holds at a temperature after a trim at another: the cold start (the
// calibration, the trim) at trim_c, vdd0_v, vddh0_v, settle_us, then the temperature ramps linearly
// to temp_c in ramp_ms with the supplies held and tracking on, and hold_us more at temp_c; the
// main ring's codes then are the ones held. Last, the loop held at those codes at temp_c (manual
// mode, injection on, as run_step holds it) for settle_periods: its static phase there.
struct TrimHoldOptions {
  double trim_c = 27, temp_c = 27, ramp_ms = 10, settle_us = 20, hold_us = 200;
  int settle_periods = 400;
};
struct TrimHoldResult {
  ColdStart start;
  int band_trim = 0, fine_trim = 0;   // the codes after the cold start at trim_c
  int band = 0, fine = 0;             // the codes held at temp_c
  bool locked_end = false;            // locked, no lol, inj_en at the end of the hold
  int tracking_steps = 0;             // changes of the main ring's codes from the ramp's start on
  int flag_events = 0;                // rises of (lol or not locked or not inj_en) from the ramp's start on
  double static_ui = 0;               // the held loop's settled theta at temp_c (static_phase, last 20)
  double static_error_ui = 0;         // the settled error that the realignment sees there
  std::uint64_t ref_cycles = 0;
};
TrimHoldResult run_trimhold(const Params& p, const RunOptions& o, const TrimHoldOptions& t);

}  // namespace emilc
