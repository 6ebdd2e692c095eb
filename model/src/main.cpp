// emilc_model: the EMILC loop model's command line (model/README.md).
//   emilc_model --params FILE --scenario check|coldstart|ramp|step|freqstep|trimhold [options]
// Figures as `name = number`, everything else as `* ` comments, the step responses as
// `step K E_UI` and `freqstep K E_UI`. Any error: a message on stderr and exit status 1, no figure.
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <algorithm>
#include <cstdlib>
#include <ctime>
#include <iostream>
#include <map>
#include <set>
#include <string>
#include <tuple>
#include <vector>

#include "params.hpp"
#include "scenarios.hpp"

using namespace emilc;

namespace {

struct Args {
  std::map<std::string, std::string> values;
  double number(const std::string& key, double fallback) const {
    auto it = values.find(key);
    if (it == values.end()) return fallback;
    errno = 0;
    char* end = nullptr;
    const double v = std::strtod(it->second.c_str(), &end);
    if (it->second.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(v))
      throw ModelError("--" + key + ": not a number: '" + it->second + "'");
    return v;
  }
  int whole(const std::string& key, int fallback) const {
    const double v = number(key, fallback);
    if (v != std::floor(v) || std::fabs(v) > 1e9) throw ModelError("--" + key + ": not a whole number");
    return int(v);
  }
  bool has(const std::string& key) const { return values.count(key) != 0; }
};

const std::set<std::string> kCommon = {"params", "scenario", "n", "fref-hz", "replica-mismatch-pct",
                                       "replica-drift-per-k", "phase0-ui", "max-lock-us", "seed"};
const std::map<std::string, std::set<std::string>> kScenario = {
    {"check", {}},
    {"coldstart", {}},
    {"ramp", {"t-start-c", "t-end-c", "ramp-ms", "settle-us", "vdd-step-ms", "vddh-step-ms", "step-pct", "supply-dir",
              "temp-dir"}},
    {"step", {"band", "fine", "step-ui", "periods", "settle-periods"}},
    {"freqstep", {"band", "fine", "fref-step-pct", "periods", "settle-periods", "creep-ui", "creep-periods"}},
    {"trimhold", {"trim-c", "temp-c", "ramp-ms", "settle-us", "hold-us", "settle-periods"}},
};

Args parse(int argc, char** argv) {
  Args a;
  for (int i = 1; i < argc; ++i) {
    std::string word = argv[i];
    if (word.rfind("--", 0) != 0 || word.size() < 3) throw ModelError("unexpected argument '" + word + "'");
    if (i + 1 >= argc) throw ModelError(word + " needs a value");
    const std::string key = word.substr(2);
    if (a.values.count(key)) throw ModelError(word + " given twice");
    a.values[key] = argv[++i];
  }
  if (!a.has("params")) throw ModelError("--params FILE is required");
  if (!a.has("scenario")) throw ModelError("--scenario NAME is required");
  auto scenario = kScenario.find(a.values["scenario"]);
  if (scenario == kScenario.end()) throw ModelError("unknown scenario '" + a.values["scenario"] + "'");
  for (const auto& [key, value] : a.values)
    if (!kCommon.count(key) && !scenario->second.count(key))
      throw ModelError("--" + key + " is not an option of scenario " + scenario->first);
  return a;
}

double cpu_seconds() { return double(std::clock()) / CLOCKS_PER_SEC; }

// The options of a step on the held codes (step, freqstep): --band and --fine (the codes held),
// --periods and --settle-periods into s; returns the step's size, the required option `key`.
template <class StepOpts>
double read_held_step(const Args& a, StepOpts& s, const std::string& scenario, const std::string& key) {
  if (a.has("band")) s.band = a.whole("band", 0);
  if (a.has("fine")) s.fine = a.whole("fine", 0);
  if (!a.has(key)) throw ModelError(scenario + ": --" + key + " X is required");
  const double size = a.number(key, 0);
  s.periods = a.whole("periods", 20);
  s.settle_periods = a.whole("settle-periods", 400);
  return size;
}

// A step response, one line `NAME K E_UI` a point; a point that is not finite is an error.
void print_response(const std::string& name, const std::vector<double>& e) {
  for (std::size_t k = 0; k < e.size(); ++k) {
    if (!std::isfinite(e[k])) throw ModelError(name + ": a response point is not finite");
    std::printf("%s %zu %.6f\n", name.c_str(), k, e[k]);
  }
}

void figure(const std::string& name, double value) {
  if (!std::isfinite(value)) throw ModelError(name + " is not finite");
  std::printf("%s = %.6g\n", name.c_str(), value);
}

void speed(std::uint64_t ref_cycles) {
  const double cpu = cpu_seconds();
  figure("cpu_s", cpu);
  if (cpu > 0) figure("ref_cycles_per_cpu_s", double(ref_cycles) / cpu);
  std::printf("* %llu reference cycles simulated in %.3f s of CPU\n", (unsigned long long)ref_cycles, cpu);
}

void print_ramp(const RampResult& r, const std::string& suffix) {
  figure("ramp_lost_lock" + suffix, r.figures.lost_lock);
  figure("ramp_peak_phase_ui" + suffix, r.figures.peak_ui);
  figure("ramp_lol_events" + suffix, r.lol_events);
  figure("ramp_flag_events" + suffix, r.flag_events);
  figure("ramp_slip_events" + suffix, r.slip_events);
  figure("ramp_tracking_steps" + suffix, r.tracking_steps);
  figure("ramp_code_kicks" + suffix, double(r.code_kicks));
  figure("ramp_band_start" + suffix, r.band_start);
  figure("ramp_fine_start" + suffix, r.fine_start);
  figure("ramp_band_end" + suffix, r.band_end);
  figure("ramp_fine_end" + suffix, r.fine_end);
  figure("ramp_fine_min" + suffix, r.fine_min);
  figure("ramp_fine_max" + suffix, r.fine_max);
  figure("ramp_peak_error_ui" + suffix, r.peak_error_ui);
  figure("ramp_peak_t_ms" + suffix, r.peak_t_ms);
  figure("ramp_peak_signed_ui" + suffix, r.parts.peak_ui);
  figure("ramp_peak_delay_ui" + suffix, r.parts.delay_ui);
  figure("ramp_peak_realigned_ui" + suffix, r.parts.realigned_ui);
  figure("ramp_delay_drift_ui" + suffix, r.parts.delay_max_ui);
  figure("coldstart_us" + suffix, r.start.us());
}

const char* dir_name(int dir) { return dir < 0 ? "down" : dir > 0 ? "up" : "both alike"; }
const char* temp_name(int dir) { return dir < 0 ? "cooling" : dir > 0 ? "heating" : "both alike"; }

// One ramp run: its temperature direction (+1 heating t_start -> t_end, -1 cooling the other
// way), its supply steps' direction (-1 down, +1 up), the suffix of its own figures.
struct RampRun {
  std::string suffix;
  int temp_dir, supply_dir;
  const RampResult* r;
};

// The runs' figures combined (model/README.md, the ramp scenario): ramp_peak_phase_ui and
// ramp_lost_lock each the largest of all runs, taken on its own, with the supply direction
// (ramp_peak_dir, ramp_lost_lock_dir) and the temperature direction (ramp_peak_temp_dir,
// ramp_lost_lock_temp_dir) of the run that gave it, 0 where a run of the other direction gives the
// same value; the peak's split and the codes from the peak's run (the first listed on a tie), the
// lost-lock counts from the lost-lock run (the peak's run when all counts tie); the rest the
// largest (the fine code's minimum the smallest) of all.
void print_ramp_runs(const std::vector<RampRun>& runs) {
  std::size_t at_peak = 0, at_lost = 0;
  for (std::size_t i = 0; i < runs.size(); ++i) {
    const RampFigures& f = runs[i].r->figures;
    if (!std::isfinite(f.peak_ui) || f.peak_ui < 0 || f.lost_lock < 0)
      throw ModelError("ramp figures: a peak or a count is not a finite, non-negative number");
    if (f.peak_ui > runs[at_peak].r->figures.peak_ui) at_peak = i;
    if (f.lost_lock > runs[at_lost].r->figures.lost_lock) at_lost = i;
  }
  bool lost_tie = true;
  for (const RampRun& run : runs) lost_tie = lost_tie && run.r->figures.lost_lock == runs[0].r->figures.lost_lock;
  if (lost_tie) at_lost = at_peak;
  // the direction of the chosen run, 0 where a run of the other direction reaches the same value
  auto direction = [&](std::size_t chosen, bool supply, bool peak) {
    const int dir = supply ? runs[chosen].supply_dir : runs[chosen].temp_dir;
    for (const RampRun& run : runs) {
      const int other = supply ? run.supply_dir : run.temp_dir;
      const bool same = peak ? run.r->figures.peak_ui == runs[chosen].r->figures.peak_ui
                             : run.r->figures.lost_lock == runs[chosen].r->figures.lost_lock;
      if (other != dir && same) return 0;
    }
    return dir;
  };
  const RampResult& p = *runs[at_peak].r;
  const RampResult& l = *runs[at_lost].r;
  auto largest = [&](auto get) {
    double v = get(*runs[0].r);
    for (const RampRun& run : runs) v = std::max(v, double(get(*run.r)));
    return v;
  };
  figure("ramp_lost_lock", l.figures.lost_lock);
  figure("ramp_lost_lock_dir", direction(at_lost, true, false));
  figure("ramp_lost_lock_temp_dir", direction(at_lost, false, false));
  figure("ramp_peak_phase_ui", p.figures.peak_ui);
  figure("ramp_peak_dir", direction(at_peak, true, true));
  figure("ramp_peak_temp_dir", direction(at_peak, false, true));
  figure("ramp_lol_events", l.lol_events);
  figure("ramp_flag_events", l.flag_events);
  figure("ramp_slip_events", l.slip_events);
  figure("ramp_tracking_steps", largest([](const RampResult& r) { return r.tracking_steps; }));
  figure("ramp_code_kicks", largest([](const RampResult& r) { return double(r.code_kicks); }));
  figure("ramp_band_start", p.band_start);
  figure("ramp_fine_start", p.fine_start);
  figure("ramp_band_end", p.band_end);
  figure("ramp_fine_end", p.fine_end);
  figure("ramp_fine_min", -largest([](const RampResult& r) { return -r.fine_min; }));
  figure("ramp_fine_max", largest([](const RampResult& r) { return r.fine_max; }));
  figure("ramp_peak_error_ui", largest([](const RampResult& r) { return r.peak_error_ui; }));
  figure("ramp_peak_t_ms", p.peak_t_ms);
  figure("ramp_peak_signed_ui", p.parts.peak_ui);
  figure("ramp_peak_delay_ui", p.parts.delay_ui);
  figure("ramp_peak_realigned_ui", p.parts.realigned_ui);
  figure("ramp_delay_drift_ui", largest([](const RampResult& r) { return r.parts.delay_max_ui; }));
  figure("coldstart_us", largest([](const RampResult& r) { return r.start.us(); }));
  std::string each;
  for (const RampRun& run : runs) {
    char part[160];
    std::snprintf(part, sizeof part, "%s%s %.6g UI / %d", each.empty() ? "" : ", ", run.suffix.c_str() + 1,
                  run.r->figures.peak_ui, run.r->figures.lost_lock);
    each += part;
  }
  std::printf("* ramp_peak_phase_ui from the run %s (%s, supply steps %s); ramp_lost_lock from %s (%s, supply steps "
              "%s); each run's peak / lost locks: %s\n",
              runs[at_peak].suffix.c_str() + 1, temp_name(direction(at_peak, false, true)),
              dir_name(direction(at_peak, true, true)), runs[at_lost].suffix.c_str() + 1,
              temp_name(direction(at_lost, false, false)), dir_name(direction(at_lost, true, false)), each.c_str());
  // the fine-code steps that the runs crossed, each with its count over all runs
  std::map<std::tuple<int, int, int>, int> steps;
  for (const RampRun& run : runs)
    for (const auto& [key, count] : run.r->fine_steps) steps[key] += count;
  for (const auto& [key, count] : steps)
    std::printf("* fine_step %d %d %d %d\n", std::get<0>(key), std::get<1>(key), std::get<2>(key), count);
}

int run(int argc, char** argv) {
  const Args a = parse(argc, argv);
  const Params p = read_params(a.values.at("params"));
  RunOptions o;
  o.n = a.whole("n", 16);
  if (o.n < 12 || o.n > 16) throw ModelError("--n must lie in 12..16");
  o.f_ref_hz = a.number("fref-hz", p.f_ref_hz);
  if (!(o.f_ref_hz > 0)) throw ModelError("--fref-hz must be positive");
  o.replica_mismatch_pct = a.number("replica-mismatch-pct", 0);
  o.replica_drift_per_k = a.number("replica-drift-per-k", 0);
  if (!(std::fabs(o.replica_drift_per_k) < 1e-3)) throw ModelError("--replica-drift-per-k must lie within +-1e-3 per K");
  o.phase0_ui = a.number("phase0-ui", 0.3);
  o.max_lock_us = a.number("max-lock-us", 400);
  if (!(o.max_lock_us > 0)) throw ModelError("--max-lock-us must be positive");
  const int seed = a.whole("seed", 1);
  if (seed < 1) throw ModelError("--seed must be positive");
  o.seed = std::uint32_t(seed);
  const std::string scenario = a.values.at("scenario");

  std::printf("* EMILC loop model, scenario %s, parameters %s (corner %s, source %s), N = %d, f_ref = %.6g Hz\n",
              scenario.c_str(), a.values.at("params").c_str(), p.corner.empty() ? "?" : p.corner.c_str(),
              p.source.empty() ? "?" : p.source.c_str(), o.n, o.f_ref_hz);
  std::printf("* figures from the model\n");
  if (p.realign.empty())
    std::printf("* realignment: linear in kappa (the file gives no realign curve)\n");
  else
    std::printf("* realignment: by the file's realign curve of %zu points, e from %.6g to %.6g UI, held beyond "
                "(kappa %.6g for the record; lock_range_pct not applied)\n",
                p.realign.size(), p.realign.front().first, p.realign.back().first, p.kappa);
  if (p.code_kick_ui > 0) std::printf("* code kick: %.6g UI at each tracking step of the main fine code\n", p.code_kick_ui);
  if (!p.kick_table.empty()) {
    std::printf("* code kick: by the file's kick table (bits, direction: UI against the step's own direction):");
    for (const auto& [key, value] : p.kick_table)
      std::printf(" %d %s %+.4g", key.first, key.second > 0 ? "up" : "down", value);
    std::printf("; a size not measured takes the nearest measured size above it\n");
  }
  if (p.lock_phase_per_k != 0) std::printf("* lock point drift: %.6g UI/K from t0\n", p.lock_phase_per_k);

  if (scenario == "check") {
    figure("params_ok", 1);
    figure("code_lines", p.code_lines);
    figure("fmin_hz", p.table.fmin());
    figure("fmax_hz", p.table.fmax());
    if (p.lock_range_pct) figure("lock_range_pct_n16", *p.lock_range_pct);
    figure("kappa", p.kappa);
    figure("realign_points", double(p.realign.size()));
    figure("code_kick_ui", p.code_kick_ui);
    figure("kick_entries", double(p.kick_table.size()));
    figure("lock_phase_per_k", p.lock_phase_per_k);
    return 0;
  }

  if (scenario == "coldstart") {
    Harness h(p, o, p.t0_c, p.vdd0_v, p.vddh0_v);
    const ColdStart cs = cold_start(h);
    if (!cs.locked)
      throw ModelError("coldstart: no lock within " + std::to_string(o.max_lock_us) + " us" +
                       (cs.cal_fail ? " (cal_fail raised)" : ""));
    const std::uint8_t offset = h.loop().read_reg(reg::kOffset);
    figure("coldstart_us", cs.us());
    figure("band_main", cs.at_lock.cm);
    figure("fine_main", cs.at_lock.fm);
    figure("band_replica", cs.at_lock.cr);
    figure("fine_replica", cs.at_lock.fr);
    figure("offset", double(std::int8_t(offset)));
    figure("f_main_free_hz", p.table.at(cs.at_lock.cm, cs.at_lock.fm));
    speed(h.loop().ref_edges());
    return 0;
  }

  if (scenario == "ramp") {
    RampOptions r;
    r.t_start_c = a.number("t-start-c", 0);
    r.t_end_c = a.number("t-end-c", 105);
    r.ramp_ms = a.number("ramp-ms", 10);
    r.settle_us = a.number("settle-us", 20);
    r.vdd_step_ms = a.number("vdd-step-ms", 3);
    r.vddh_step_ms = a.number("vddh-step-ms", 6);
    r.step_pct = a.number("step-pct", 1);
    if (r.settle_us < 0) throw ModelError("--settle-us must not be negative");
    const std::string dir = a.has("supply-dir") ? a.values.at("supply-dir") : "both";
    if (dir != "down" && dir != "up" && dir != "both") throw ModelError("--supply-dir is down, up or both");
    const std::string temp = a.has("temp-dir") ? a.values.at("temp-dir") : "both";
    if (temp != "heat" && temp != "cool" && temp != "both") throw ModelError("--temp-dir is heat, cool or both");
    std::printf("* ramp %.6g -> %.6g C in %.6g ms (%s), a %.3g %% step of vdd at %.6g ms and of vddh at %.6g ms (%s)\n",
                r.t_start_c, r.t_end_c, r.ramp_ms,
                temp == "both" ? "heating, and cooling the other way in other runs" : temp == "heat" ? "heating"
                                                                                     : "cooling: the other way",
                r.step_pct, r.vdd_step_ms, r.vddh_step_ms,
                dir == "both" ? "down in one run, up in another" : dir.c_str());
    if (o.replica_drift_per_k != 0)
      std::printf("* the replica drifts %.6g per K apart from the main ring (from t0 = %.6g C)\n",
                  o.replica_drift_per_k, p.t0_c);
    std::vector<std::pair<int, std::string>> temps;   // (+1 heating, -1 cooling), suffix part
    if (temp != "cool") temps.push_back({1, "heat"});
    if (temp != "heat") temps.push_back({-1, "cool"});
    std::vector<std::pair<int, std::string>> supplies;
    if (dir != "up") supplies.push_back({-1, "down"});
    if (dir != "down") supplies.push_back({1, "up"});
    std::vector<RampResult> results;
    results.reserve(temps.size() * supplies.size());
    std::vector<RampRun> runs;
    std::uint64_t cycles = 0;
    for (const auto& [tdir, tname] : temps)
      for (const auto& [sdir, sname] : supplies) {
        RampOptions rr = r;
        if (tdir < 0) std::swap(rr.t_start_c, rr.t_end_c);
        results.push_back(run_ramp(p, o, rr, sdir));
        cycles += results.back().ref_cycles;
        std::string suffix;
        if (temps.size() > 1) suffix += "_" + tname;
        if (supplies.size() > 1) suffix += "_" + sname;
        runs.push_back({suffix.empty() ? "_" + tname + "_" + sname : suffix, tdir, sdir, nullptr});
        if (!suffix.empty()) print_ramp(results.back(), suffix);
      }
    for (std::size_t i = 0; i < runs.size(); ++i) runs[i].r = &results[i];
    print_ramp_runs(runs);
    speed(cycles);
    return 0;
  }

  if (scenario == "step") {
    StepOptions s;
    s.step_ui = read_held_step(a, s, "step", "step-ui");
    const StepResult res = run_step(p, o, s);
    std::printf("* step of %.6g ring UI at band %d fine %d; e_k in ring UI, k = 0 the first delayed edge\n",
                s.step_ui, res.band, res.fine);
    print_response("step", res.e);
    figure("step_band", res.band);
    figure("step_fine", res.fine);
    figure("step_e0_ui", res.e.front());
    figure("step_kappa_fit", res.kappa_fit);
    figure("step_static_ui", res.static_ui);
    figure("step_static_error_ui", res.static_error_ui);
    speed(res.ref_cycles);
    return 0;
  }
  if (scenario == "freqstep") {
    FreqStepOptions s;
    s.step_pct = read_held_step(a, s, "freqstep", "fref-step-pct");
    if (a.has("creep-ui")) s.creep_ui = a.number("creep-ui", 0);
    if (a.has("creep-periods")) s.creep_periods = a.number("creep-periods", 0);
    if (a.has("creep-periods") && !a.has("creep-ui")) throw ModelError("freqstep: --creep-periods needs --creep-ui");
    const FreqStepResult res = run_freqstep(p, o, s);
    if (s.creep_ui != 0)
      std::printf("* the main ring's start-up settling from the step's edge: its gain a period rises by A (1 - "
                  "exp(-j / tau)), A = %.6g UI, tau = %.6g periods\n", s.creep_ui, s.creep_periods);
    std::printf("* reference frequency step of %.6g %% at band %d fine %d; E_K in ring UI, K = 0 the first edge a "
                "new period after the step's edge, against the error at the step's edge (%.6f UI)\n",
                s.step_pct, res.band, res.fine, res.e_before_ui);
    print_response("freqstep", res.e);
    figure("freqstep_settled_ui", res.settled_ui);
    figure("freqstep_band", res.band);
    figure("freqstep_fine", res.fine);
    figure("freqstep_e_before_ui", res.e_before_ui);
    figure("freqstep_slips", res.slips);
    speed(res.ref_cycles);
    return 0;
  }
  if (scenario == "trimhold") {
    TrimHoldOptions t;
    t.trim_c = a.number("trim-c", 27);
    if (!a.has("temp-c")) throw ModelError("trimhold: --temp-c T is required");
    t.temp_c = a.number("temp-c", 27);
    t.ramp_ms = a.number("ramp-ms", 10);
    t.settle_us = a.number("settle-us", 20);
    t.hold_us = a.number("hold-us", 200);
    t.settle_periods = a.whole("settle-periods", 400);
    const TrimHoldResult res = run_trimhold(p, o, t);
    std::printf("* trim (cold start) at %.6g C: band %d fine %d; then %.6g -> %.6g C in %.6g ms, held %.6g us, "
                "supplies at the file's: band %d fine %d held; the loop then held at those codes at %.6g C\n",
                t.trim_c, res.band_trim, res.fine_trim, t.trim_c, t.temp_c, t.ramp_ms, t.hold_us, res.band, res.fine,
                t.temp_c);
    figure("trimhold_band_trim", res.band_trim);
    figure("trimhold_fine_trim", res.fine_trim);
    figure("trimhold_band", res.band);
    figure("trimhold_fine", res.fine);
    figure("trimhold_locked", res.locked_end ? 1 : 0);
    figure("trimhold_tracking_steps", res.tracking_steps);
    figure("trimhold_flag_events", res.flag_events);
    figure("trimhold_static_ui", res.static_ui);
    figure("trimhold_static_error_ui", res.static_error_ui);
    speed(res.ref_cycles);
    return 0;
  }
  throw ModelError("unknown scenario " + scenario);
}

}  // namespace

int main(int argc, char** argv) {
  try {
    return run(argc, argv);
  } catch (const std::exception& error) {
    std::fflush(stdout);
    std::fprintf(stderr, "emilc_model: %s\n", error.what());
    return 1;
  }
}
