// EMILC loop model: the event queue that closes the loop: reference, injector, main and replica
// rings, their ring/32 dividers, the profiles, and the controller.
#pragma once

#include <cstdint>
#include <deque>
#include <functional>
#include <optional>
#include <vector>

#include "blocks.hpp"
#include "controller.hpp"
#include "params.hpp"

namespace emilc {

struct LoopConfig {
  int n = 16;                    // the multiplication factor the phase is measured against
  double f_ref_hz = 0;           // 0: the file's f_ref_hz
  double replica_mismatch = 0;   // relative: the replica runs at (1 + m) times the table
  // the main-to-replica drift difference, per K: the replica's drift factor is the main's times
  // (1 + replica_drift_per_k (T - t0))
  double replica_drift_per_k = 0;
  double phase0_ui = 0.3;        // the main ring's phase at t = 0, the first reference edge at 0
  std::uint64_t max_events = 4000000000ULL;  // a count limit on events, an error when passed
};

// One injected reference edge, sampled at the instant of injection, before the realignment.
struct InjectionSample {
  double t;            // the injection instant
  std::int64_t n;      // the reference edge's index
  double theta;        // phi_main - N rho, ring UI
  double e;            // the ring's error against its nearest edge, ring UI (what is realigned)
};

class Loop {
 public:
  Loop(const Params& p, Controller& ctrl, Environment env, const LoopConfig& cfg);

  double now() const { return t_; }
  const Params& params() const { return p_; }
  const LoopConfig& config() const { return cfg_; }
  const CtrlPins& pins() const { return pins_; }
  RingOscillator& main_ring() { return main_; }
  RingOscillator& replica_ring() { return replica_; }
  Reference& reference() { return ref_; }
  Environment& environment() { return env_; }
  const Injector& injector() const { return inj_; }

  // Runs every event up to and including time t_end.
  void run_until(double t_end);
  // Runs until done() holds after an event, or past t_max; returns whether done() held.
  bool run_until(const std::function<bool()>& done, double t_max);

  // Reset pin of the controller, changed now.
  void set_reset(bool asserted);
  // Register access through the bus, at clk edges: the inputs change just after a falling clk
  // edge, the write is taken at the next rising edge; a read is taken a whole clk cycle after the
  // address is set. Each runs the loop forward; gives up (error) after max_cycles clk cycles.
  void write_reg(std::uint8_t addr, std::uint8_t data);
  std::uint8_t read_reg(std::uint8_t addr);
  // A scenario action at time t (reference changes, profile changes are set ahead instead).
  void schedule(double t, std::function<void()> action);

  // Holds the main ring's codes and injection regardless of the controller (nullopt: the
  // controller's). Used by the model's own tests only.
  void force_main(std::optional<std::pair<int, int>> codes, std::optional<bool> inj_en);

  // Observers.
  std::function<void(const InjectionSample&)> on_injection;
  std::function<void(double t, const CtrlPins& before, const CtrlPins& after)> on_outputs;
  std::function<void(double t, bool main, bool level)> on_divider;

  std::uint64_t ref_edges() const { return ref_edges_; }
  std::uint64_t evaluations() const { return evals_; }
  std::uint64_t clk_rises() const { return clk_rises_; }
  std::uint64_t clk_falls() const { return clk_falls_; }
  // The code kicks applied (model/README.md, code_kick_ui).
  std::uint64_t code_kicks() const { return code_kicks_; }
  // The main ring's start-up settling from now on (RingSettling): its frequency (1 + s(t)) times.
  void set_main_settling(const RingSettling& s);
  // The main ring's phase against N times the reference now, ring UI.
  double theta_now() const;

 private:
  enum class Kind { Ref, Inject, Ckm, Ckr, Profile, Action, Stop };
  struct Pending {
    double t;
    std::int64_t n;
    double n_rho;   // N rho at the injection instant
  };
  struct Action {
    double t;
    std::uint64_t order;
    std::function<void()> run;
  };

  double g(double t) const { return drift_factor(p_, env_.at(t)); }
  // the main ring's factor: g (1 + s(t)), s its start-up settling (0 unless set)
  double g_main(double t) const { return settling_.active() ? g(t) * (1.0 + settling_.value(t)) : g(t); }
  // the replica's drift factor: g_r = g (1 + replica_drift_per_k (T - t0))
  double g_replica(double t) const {
    const Conditions c = env_.at(t);
    return drift_factor(p_, c) * (1.0 + cfg_.replica_drift_per_k * (c.temp_c - p_.t0_c));
  }
  void advance_to(double t);
  // the time of the next event: a reference edge, an injection, a divider toggle, a break of the
  // environment's profiles or a scheduled action, whichever comes first
  double next_event_time() const;
  void step(double t_limit);
  void evaluate();
  // A divider's toggle (the main's, main = true, or the replica's): its pin follows, on_divider
  // is told, the controller evaluated.
  void divider_toggle(Divider32& div, std::uint8_t& pin, bool main);
  void apply_outputs(const CtrlPins& before);
  void predict();
  void wait_clk(bool rising, std::uint64_t max_cycles);

  const Params& p_;
  Controller& ctrl_;
  Environment env_;
  LoopConfig cfg_;
  RingOscillator main_, replica_;
  Injector inj_;
  Divider32 div_main_, div_replica_;
  Reference ref_;
  CtrlPins pins_;
  std::deque<Pending> pending_;
  std::vector<Action> actions_;   // sorted by (t, order), earliest last
  std::uint64_t action_order_ = 0;
  std::optional<std::pair<int, int>> forced_codes_;
  std::optional<bool> forced_inj_;

  double t_ = 0;
  double g_now_ = 1, g_replica_now_ = 1, g_main_now_ = 1;
  RingSettling settling_;
  double t_ckm_ = 0, t_ckr_ = 0;   // predicted divider toggles
  std::uint64_t events_ = 0, ref_edges_ = 0, evals_ = 0, clk_rises_ = 0, clk_falls_ = 0, code_kicks_ = 0;
};

}  // namespace emilc
