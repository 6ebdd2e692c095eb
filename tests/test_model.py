"""The loop model's own tests, run from pytest: the C++ unit tests (model/tests/test_model.cpp,
through `make -f model/model.mk test`), then the command line of build/model/emilc_model on
known answers and on input that it must refuse. Builds the model under build/model/."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
import logic_meas as lm  # noqa: E402

CASES = ROOT / "tests" / "cases"
BUILD = ROOT / "build" / "model"
GOOD = CASES / "logic_model_params_good.txt"


def make(target):
    done = subprocess.run(["make", "-s", "-f", "model/model.mk", target], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done.stdout


@pytest.fixture(scope="module")
def model():
    make("build/model/emilc_model")  # the rule's own (relative) name, as model/model.mk writes it
    return BUILD / "emilc_model"


def no_figure(stdout):
    """True when nothing but comment lines was printed."""
    return all(line.startswith("* ") or not line.strip() for line in stdout.splitlines())


def run(model, *args):
    return subprocess.run([str(model), *map(str, args)], cwd=ROOT, capture_output=True, text=True)


def test_cpp_unit_tests():
    out = make("test")
    assert ", 0 failed" in out


def test_check_scenario(model):
    done = run(model, "--params", GOOD, "--scenario", "check")
    assert done.returncode == 0, done.stderr
    fig = lm.parse_figures(done.stdout, ["params_ok", "fmin_hz", "fmax_hz", "kappa", "code_lines"])
    assert fig == {"params_ok": 1, "fmin_hz": 1.0e9, "fmax_hz": 4.3e9, "kappa": 0.35, "code_lines": 17}
    assert "lock_range_pct_n16" not in done.stdout


@pytest.mark.parametrize("name", ["garbled_number", "missing_kappa", "missing_fine127", "unknown_key", "empty",
                                  "truncated", "absent"])
def test_bad_params_refused(model, name):
    done = run(model, "--params", CASES / f"logic_model_params_{name}.txt", "--scenario", "check")
    assert done.returncode != 0
    assert no_figure(done.stdout)


@pytest.mark.parametrize("args", [["--scenario", "warp"], ["--scenario", "check", "--periods", "3"],
                                  ["--scenario", "coldstart", "--n", "17"], ["--scenario", "coldstart", "--n", "1x"],
                                  ["--scenario", "step"], ["--scenario", "step", "--step-ui", "0.6"],
                                  ["--scenario", "step", "--step-ui", "0.2", "--band", "3"],
                                  ["--scenario", "ramp", "--vdd-step-ms", "12"], ["--scenario"], []])
def test_bad_command_lines_refused(model, args):
    done = run(model, "--params", GOOD, *args) if args != [] else run(model)
    assert done.returncode != 0
    assert no_figure(done.stdout)


def test_coldstart_known(model):
    done = run(model, "--params", GOOD, "--scenario", "coldstart")
    assert done.returncode == 0, done.stderr
    fig = lm.parse_figures(done.stdout, ["coldstart_us", "f_main_free_hz", "band_main", "fine_main", "offset"])
    # band 5 (3.0 to 3.5 GHz, 127 codes of 0.126 %) holds 3.2 GHz; the searched code lies within
    # two codes of it, and the controller's sequence takes 60 to 100 us
    assert fig["band_main"] == 5
    assert abs(fig["f_main_free_hz"] / 3.2e9 - 1) < 0.003
    assert 60 < fig["coldstart_us"] < 100
    # identical rings (no mismatch): the two searches agree within one code (a window's count is
    # known to +-1)
    assert abs(fig["offset"]) <= 1


@pytest.mark.parametrize("x", [0.2, -0.3])
def test_step_known(model, x):
    # band 5 fine 51 is 3.2008 GHz in the test table: held, a step of x decays as (1 - 0.35)^k
    done = run(model, "--params", GOOD, "--scenario", "step", "--band", 5, "--fine", 51, "--step-ui", x, "--periods", 12)
    assert done.returncode == 0, done.stderr
    steps = [line.split() for line in done.stdout.splitlines() if line.startswith("step ")]
    assert [int(k) for _, k, _ in steps] == list(range(13))
    for _, k, e in steps:
        assert float(e) == pytest.approx(x * 0.65 ** int(k), abs=2e-3 * abs(x))
    fig = lm.parse_figures("\n".join(line for line in done.stdout.splitlines() if not line.startswith("step ")),
                           ["step_kappa_fit", "step_e0_ui"])
    assert fig["step_kappa_fit"] == pytest.approx(0.35, abs=0.005)


def test_step_without_lock_fails(model):
    # band 0 fine 0 is 1.0 GHz, far outside any lock at 3.2 GHz: an error, and no response printed
    done = run(model, "--params", GOOD, "--scenario", "step", "--band", 0, "--fine", 0, "--step-ui", 0.2)
    assert done.returncode != 0
    assert "no lock" in done.stderr
    assert no_figure(done.stdout)


# ---- the realignment's print, the ramp's known answers, the code kick, the frequency step ----

TT = CASES / "model_params_tt.txt"
SHORT_RAMP = ["--ramp-ms", 1, "--vdd-step-ms", 0.3, "--vddh-step-ms", 0.6]


def variant(src, path, changes, extra=""):
    """A copy of the parameter file src with each key of changes set to its value (the key must
    be there), and the lines extra appended; written to path."""
    lines = src.read_text().splitlines()
    for key, value in changes.items():
        hits = [i for i, line in enumerate(lines) if line.split()[:1] == [key]]
        assert len(hits) == 1, f"{src} has {len(hits)} lines of {key}"
        lines[hits[0]] = f"{key} {value}"
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def figures(stdout, names, prefix):
    """The `name = number` figures among the output, the response lines (prefix K E) left out."""
    return lm.parse_figures("\n".join(line for line in stdout.splitlines() if not line.startswith(prefix + " ")), names)


def response(stdout, prefix, periods):
    rows = [line.split() for line in stdout.splitlines() if line.startswith(prefix + " ")]
    assert [int(k) for _, k, _ in rows] == list(range(periods + 1))
    return [float(e) for _, _, e in rows]


CURVE_LINES = ("realign -0.4 -0.16\nrealign -0.2 -0.12\nrealign -0.05 -0.035\n"
               "realign 0.05 0.035\nrealign 0.2 0.12\nrealign 0.4 0.16\n")
CURVE = [(-0.4, -0.16), (-0.2, -0.12), (-0.05, -0.035), (0.0, 0.0), (0.05, 0.035), (0.2, 0.12), (0.4, 0.16)]


def curve_g(e):
    """The curve's g(e): linear between the points and (0, 0), held beyond the outermost."""
    xs, ys = zip(*CURVE)
    return float(np.interp(e, xs, ys))  # np.interp holds the end values beyond the ends


def test_realignment_printed(model, tmp_path):
    done = run(model, "--params", GOOD, "--scenario", "check")
    assert "* realignment: linear in kappa (the file gives no realign curve)" in done.stdout
    curved = variant(GOOD, tmp_path / "curve.txt", {}, CURVE_LINES + "code_kick_ui 0.01\n")
    done = run(model, "--params", curved, "--scenario", "check")
    assert done.returncode == 0, done.stderr
    assert "linear in kappa" not in done.stdout and "realign curve of 6 points" in done.stdout
    fig = lm.parse_figures(done.stdout, ["realign_points", "code_kick_ui"])
    assert fig == {"realign_points": 6, "code_kick_ui": 0.01}


@pytest.mark.parametrize("extra", ["realign -0.2 -0.1\nrealign 0.1 0.05\nrealign 0.2 0.1\n",
                                   CURVE_LINES + "realign 0.3 0.2\n", CURVE_LINES.replace("0.12\n", "-0.12\n"),
                                   CURVE_LINES + "realign 0.45 0.93\n", "code_kick_ui -0.01\n"])
def test_bad_curve_or_kick_refused(model, tmp_path, extra):
    done = run(model, "--params", variant(GOOD, tmp_path / "bad.txt", {}, extra), "--scenario", "check")
    assert done.returncode != 0
    assert no_figure(done.stdout)


# Every ring coefficient zero: the rings do not drift, so the phase error is the injection delay's
# drift alone, theta - theta_0 = -N (d - d_0) / T_ref (model/README.md, Definitions).
STILL = {"tc1_per_k": 0, "tc2_per_k2": 0, "kvdd_per_v": 0, "kvddh_per_v": 0, "inj_delay_per_v": 0,
         "inj_delay_per_k": 0}


RUNS = [f"{t}_{d}" for t in ("heat", "cool") for d in ("down", "up")]


def test_ramp_peak_is_the_delay_drift_over_temperature(model, tmp_path):
    # both temperature directions (heating 0 -> 105 C, cooling 105 -> 0 C), each with both supply
    # steps: the peak is N times the delay's drift over T_ref in all four runs
    per_k = -2e-13   # s/K: 21 ps over 0 -> 105 C, 16 x 21 ps / 5 ns = 0.0672 UI
    params = variant(TT, tmp_path / "delay_k.txt", {**STILL, "inj_delay_per_k": per_k})
    done = run(model, "--params", params, "--scenario", "ramp", *SHORT_RAMP)
    assert done.returncode == 0, done.stderr
    names = ["ramp_peak_phase_ui", "ramp_peak_signed_ui", "ramp_peak_delay_ui", "ramp_lost_lock",
             "ramp_tracking_steps", "ramp_peak_t_ms"]
    fig = lm.parse_figures(done.stdout, names + ["ramp_peak_dir", "ramp_peak_temp_dir"] +
                           [f"{n}_{r}" for n in names for r in RUNS])
    want = 16 * abs(per_k) * 105 / 5e-9
    # within 0.1 % (the delay's drift to the last injection of the ramp, the ring's phase
    # realigned to its settled error at each injection)
    assert fig["ramp_peak_phase_ui"] == pytest.approx(want, rel=1e-3)
    for r in RUNS:
        assert fig[f"ramp_peak_phase_ui_{r}"] == pytest.approx(want, rel=1e-3)
        assert fig[f"ramp_peak_delay_ui_{r}"] == pytest.approx(want if r.startswith("heat") else -want, rel=1e-3)
        assert fig[f"ramp_peak_t_ms_{r}"] == pytest.approx(1.0, abs=0.01)
        assert fig[f"ramp_lost_lock_{r}"] == 0 and fig[f"ramp_tracking_steps_{r}"] == 0
    # heating, the delay shrinks: the injection comes earlier, the ring is seen later in the
    # reference period, so it leads: a positive error at the ramp's end; cooling the other sign
    for d in ("down", "up"):
        assert fig[f"ramp_peak_signed_ui_heat_{d}"] == pytest.approx(want, rel=1e-3)
        assert fig[f"ramp_peak_signed_ui_cool_{d}"] == pytest.approx(-want, rel=1e-3)
    # no supply coefficient: the two supply directions are the same run, a tie
    assert fig["ramp_peak_phase_ui_heat_down"] == fig["ramp_peak_phase_ui_heat_up"] and fig["ramp_peak_dir"] == 0


def test_ramp_cooling_alone_is_the_reverse(model, tmp_path):
    # --temp-dir cool runs 105 -> 0 C alone (the suffixes of the supply directions only): the
    # delay's drift of the heating ramp with the other sign
    per_k = 3e-13
    params = variant(TT, tmp_path / "delay_k.txt", {**STILL, "inj_delay_per_k": per_k})
    done = run(model, "--params", params, "--scenario", "ramp", "--temp-dir", "cool", *SHORT_RAMP)
    assert done.returncode == 0, done.stderr
    fig = lm.parse_figures(done.stdout, ["ramp_peak_signed_ui_down", "ramp_peak_signed_ui_up", "ramp_peak_temp_dir",
                                         "ramp_peak_phase_ui"])
    want = 16 * per_k * 105 / 5e-9     # cooling, the delay shrinks by per_k x 105: the ring leads
    assert fig["ramp_peak_signed_ui_down"] == pytest.approx(want, rel=1e-3)
    assert fig["ramp_peak_signed_ui_up"] == pytest.approx(want, rel=1e-3)
    assert fig["ramp_peak_temp_dir"] == -1
    assert "_heat_" not in done.stdout


def test_ramp_peak_is_the_delay_step_of_vdd(model, tmp_path):
    per_v = -6.5e-10   # s/V: a 1 % step of 1.2 V moves the delay by -+7.8 ps: 16 x 7.8 ps / 5 ns
    params = variant(TT, tmp_path / "delay_v.txt", {**STILL, "inj_delay_per_v": per_v})
    done = run(model, "--params", params, "--scenario", "ramp", "--temp-dir", "heat", *SHORT_RAMP)
    assert done.returncode == 0, done.stderr
    names = ["ramp_peak_phase_ui", "ramp_peak_signed_ui", "ramp_peak_t_ms"]
    fig = lm.parse_figures(done.stdout, names + [f"{n}_{d}" for n in names for d in ("down", "up")])
    want = 16 * abs(per_v) * 0.012 / 5e-9
    for d in ("down", "up"):
        assert fig[f"ramp_peak_phase_ui_{d}"] == pytest.approx(want, rel=1e-3)
        assert fig[f"ramp_peak_t_ms_{d}"] > 0.3   # from the vdd step on
    # vdd down makes the delay longer (per_v < 0): the ring is seen earlier, it lags
    assert fig["ramp_peak_signed_ui_down"] == pytest.approx(-want, rel=1e-3)
    assert fig["ramp_peak_signed_ui_up"] == pytest.approx(want, rel=1e-3)
    assert fig["ramp_peak_phase_ui"] == pytest.approx(want, rel=1e-3)


def test_ramp_figures_each_the_largest_run(model):
    # on the committed tt parameters the largest peak and the largest count of the four runs are
    # reported on their own, each with its directions, and they agree with the suffixed figures
    done = run(model, "--params", TT, "--scenario", "ramp", *SHORT_RAMP)
    assert done.returncode == 0, done.stderr
    names = ["ramp_peak_phase_ui", "ramp_lost_lock"]
    dirs = ["ramp_peak_dir", "ramp_lost_lock_dir", "ramp_peak_temp_dir", "ramp_lost_lock_temp_dir"]
    fig = lm.parse_figures(done.stdout, names + dirs + [f"{n}_{r}" for n in names for r in RUNS])
    for name, supply, temp in (("ramp_peak_phase_ui", "ramp_peak_dir", "ramp_peak_temp_dir"),
                               ("ramp_lost_lock", "ramp_lost_lock_dir", "ramp_lost_lock_temp_dir")):
        values = {r: fig[f"{name}_{r}"] for r in RUNS}
        top = max(values.values())
        assert fig[name] == top
        best = [r for r in RUNS if values[r] == top]
        temps = {1 if r.startswith("heat") else -1 for r in best}
        supplies = {1 if r.endswith("up") else -1 for r in best}
        assert fig[temp] == (temps.pop() if len(temps) == 1 else 0)
        assert fig[supply] == (supplies.pop() if len(supplies) == 1 else 0)


def test_ramp_lists_the_fine_steps(model):
    # the `* fine_step` lines: every tracking step of the four runs, one code each, counted
    done = run(model, "--params", TT, "--scenario", "ramp", *SHORT_RAMP)
    assert done.returncode == 0, done.stderr
    steps = [list(map(int, line.split()[2:])) for line in done.stdout.splitlines() if line.startswith("* fine_step ")]
    fig = lm.parse_figures(done.stdout, [f"ramp_tracking_steps_{r}" for r in RUNS])
    assert steps and all(abs(a - b) == 1 for _, a, b, _ in steps)
    assert sum(c for *_, c in steps) == sum(fig[f"ramp_tracking_steps_{r}"] for r in RUNS)
    # heating tracks the fine code down, cooling up: steps both ways
    assert any(b < a for _, a, b, _ in steps) and any(b > a for _, a, b, _ in steps)


# The replica's drift difference, on the hand-written table (127 codes of 0.126 % in band 5) with
# every coefficient zero: only the replica drifts, X (T - t0); the tracking follows it, so the main
# ring ends some X 105 off its target, and the linear realignment holds 16 X 105 / kappa UI.
def drift_params(tmp_path):
    return variant(GOOD, tmp_path / "drift.txt", {"tc1_per_k": 0, "kvdd_per_v": 0, "kvddh_per_v": 0,
                                                   "inj_delay_per_v": 0, "inj_delay_per_k": 0})


@pytest.mark.parametrize("pct", [0.5, -0.5])
def test_ramp_with_a_replica_drift_difference(model, tmp_path, pct):
    per_k = pct / 100 / 105
    done = run(model, "--params", drift_params(tmp_path), "--scenario", "ramp", "--temp-dir", "heat",
               "--supply-dir", "down", "--replica-drift-per-k", per_k, *SHORT_RAMP)
    assert done.returncode == 0, done.stderr
    fig = lm.parse_figures(done.stdout, ["ramp_peak_phase_ui", "ramp_peak_signed_ui", "ramp_lost_lock",
                                         "ramp_tracking_steps"])
    want = 16 * abs(pct) / 100 / 0.35     # 0.229 UI; half a code (0.063 %) of quantisation: 0.029 UI
    assert fig["ramp_peak_phase_ui"] == pytest.approx(want, abs=0.04)
    # a replica drifting faster than the main: the tracking slows both, the main lags (negative)
    assert (fig["ramp_peak_signed_ui"] < 0) == (pct > 0)
    assert fig["ramp_lost_lock"] == 0 and fig["ramp_tracking_steps"] >= 3
    # without the difference: no tracking, no error
    plain = run(model, "--params", drift_params(tmp_path), "--scenario", "ramp", "--temp-dir", "heat",
                "--supply-dir", "down", *SHORT_RAMP)
    assert lm.parse_figures(plain.stdout, ["ramp_peak_phase_ui"])["ramp_peak_phase_ui"] < 0.01


@pytest.mark.parametrize("bad", ["2e-3", "x", "-1.5e-3"])
def test_bad_replica_drift_refused(model, bad):
    done = run(model, "--params", GOOD, "--scenario", "ramp", "--replica-drift-per-k", bad)
    assert done.returncode != 0 and no_figure(done.stdout)


def test_kick_table_in_the_ramp(model, tmp_path):
    # every tracking step is kicked by the table; a table with no size at or above a crossed
    # carry's (the ramp crosses 7- and 4-bit carries at tt) fails, with no figure
    table = "kick 2 up -0.02\nkick 2 down -0.03\nkick 7 up -0.05\nkick 7 down -0.04\n"
    done = run(model, "--params", variant(TT, tmp_path / "kick.txt", {}, table), "--scenario", "ramp",
               "--temp-dir", "heat", "--supply-dir", "down", *SHORT_RAMP)
    assert done.returncode == 0, done.stderr
    fig = lm.parse_figures(done.stdout, ["ramp_code_kicks", "ramp_tracking_steps", "ramp_peak_phase_ui"])
    assert fig["ramp_code_kicks"] == fig["ramp_tracking_steps"] > 0
    assert "by the file's kick table" in done.stdout
    short = run(model, "--params", variant(TT, tmp_path / "short.txt", {}, "kick 2 up -0.02\nkick 2 down -0.03\n"),
                "--scenario", "ramp", "--temp-dir", "heat", "--supply-dir", "down", *SHORT_RAMP)
    assert short.returncode != 0 and "no kick measured" in short.stderr
    assert no_figure(short.stdout)


@pytest.mark.parametrize("extra", ["kick 8 up 0.1\n", "kick 2 left 0.1\n", "kick 2 up\n", "kick 2 up 0.1x\n",
                                   "kick 3 down 0.1\nkick 3 down 0.2\n", "kick 2 up 0.1\ncode_kick_ui 0.1\n",
                                   "lock_phase_per_k\n"])
def test_bad_kick_table_refused(model, tmp_path, extra):
    done = run(model, "--params", variant(GOOD, tmp_path / "bad.txt", {}, extra), "--scenario", "check")
    assert done.returncode != 0 and no_figure(done.stdout)


def test_check_reads_the_kick_table(model, tmp_path):
    extra = "kick 2 up -0.02\nkick 7 down 0.05\nlock_phase_per_k -3e-4\n"
    done = run(model, "--params", variant(GOOD, tmp_path / "k.txt", {}, extra), "--scenario", "check")
    assert done.returncode == 0, done.stderr
    assert lm.parse_figures(done.stdout, ["kick_entries", "lock_phase_per_k"]) == {"kick_entries": 2,
                                                                                    "lock_phase_per_k": -3e-4}


@pytest.mark.parametrize("x", [0.5, -0.8])
def test_freqstep_linear_closed_form(model, x):
    # band 5 fine 51 of the test table: f = 3.0 GHz + 0.5 GHz x 51 / 127, held at t0 (no drift).
    # The ring gains f T - N UI a period: d = f T_new - N after the step, settled before at
    # (f T_old - N) / kappa; E_K = delta (1 - (1 - kappa)^(K + 1)) / kappa, delta = f (T_new - T_old)
    f, kappa, periods = 3.0e9 + 0.5e9 * 51 / 127, 0.35, 30
    done = run(model, "--params", GOOD, "--scenario", "freqstep", "--band", 5, "--fine", 51, "--fref-step-pct", x,
               "--periods", periods)
    assert done.returncode == 0, done.stderr
    e = response(done.stdout, "freqstep", periods)
    fig = figures(done.stdout, ["freqstep_settled_ui", "freqstep_e_before_ui", "freqstep_slips"], "freqstep")
    t_old, t_new = 1 / 2e8, 1 / (2e8 * (1 + x / 100))
    delta = f * (t_new - t_old)
    assert fig["freqstep_e_before_ui"] == pytest.approx((f * t_old - 16) / kappa, abs=1e-6)
    want = [delta * (1 - (1 - kappa) ** (k + 1)) / kappa for k in range(periods + 1)]
    assert e == pytest.approx(want, abs=2e-6)
    assert fig["freqstep_settled_ui"] == pytest.approx(np.mean(want[-4:]), abs=2e-6)
    assert fig["freqstep_settled_ui"] == pytest.approx(delta / kappa, rel=1e-3)
    assert fig["freqstep_slips"] == 0
    assert (e[0] < 0) == (x > 0)   # a faster reference: the ring falls behind, it lags


def test_freqstep_by_the_curve(model, tmp_path):
    # the same held ring with the curve (slope 0.7 at the lock point, saturating): e_{k+1} = e_k -
    # g(e_k) + d, the settled error where g(e) = d; the linear path would settle at d / 0.7
    params = variant(GOOD, tmp_path / "curve.txt", {"kappa": 0.7}, CURVE_LINES)
    f, x, periods = 3.0e9 + 0.5e9 * 51 / 127, 1.0, 60
    done = run(model, "--params", params, "--scenario", "freqstep", "--band", 5, "--fine", 51, "--fref-step-pct", x,
               "--periods", periods)
    assert done.returncode == 0, done.stderr
    e = response(done.stdout, "freqstep", periods)
    fig = figures(done.stdout, ["freqstep_settled_ui", "freqstep_e_before_ui"], "freqstep")
    d_old, d_new = f / 2e8 - 16, f / (2e8 * (1 + x / 100)) - 16
    before = fig["freqstep_e_before_ui"]
    assert curve_g(before) == pytest.approx(d_old, abs=1e-6)    # settled on the curve before the step
    want, now = [], before
    for _ in range(periods + 1):
        now = now - curve_g(now) + d_new
        want.append(now - before)
    assert e == pytest.approx(want, abs=2e-5)
    # settled where g(e) = d_new: on the segment (-0.4, -0.16)..(-0.2, -0.12), slope 0.2
    settled = -0.2 - (-0.12 - d_new) / 0.2
    assert e[-1] + before == pytest.approx(settled, abs=2e-3)
    assert fig["freqstep_settled_ui"] == pytest.approx(np.mean(want[-4:]), abs=2e-5)
    assert abs(fig["freqstep_settled_ui"] - (d_new / 0.7 - before)) > 0.1   # not the linear answer


@pytest.mark.parametrize("a", [0.004, -0.01])
def test_freqstep_with_the_ring_settling(model, a):
    # the linear ring of test_freqstep_linear_closed_form, its gain a period rising by
    # a (1 - exp(-j / tau)) from the step's edge: on top of the step, the difference follows
    # D_K = (1 - kappa) D_(K-1) + a m_K, m_K the mean of 1 - exp(-j / tau) over the K-th period
    # between injections (from u = K + d' to K + 1 + d', d' the file's injection delay of 0.48 ns
    # in reference periods: m_K = 1 - tau exp(-u / tau) (1 - exp(-1 / tau))), and settles at a / kappa
    kappa, periods, tau, x = 0.35, 60, 3.0, 0.5
    lag = 0.48e-9 * 2e8
    r = 1 / (1 + x / 100)
    common = ["--params", GOOD, "--scenario", "freqstep", "--band", 5, "--fine", 51, "--fref-step-pct", x,
              "--periods", periods]
    plain = run(model, *common)
    done = run(model, *common, "--creep-ui", a, "--creep-periods", tau)
    assert plain.returncode == 0 and done.returncode == 0, done.stderr
    diff = np.array(response(done.stdout, "freqstep", periods)) - np.array(response(plain.stdout, "freqstep", periods))
    want, now = [], 0.0
    for k in range(periods + 1):
        # in periods of the new length r T_old (the settling runs in time, its a given a period T_old)
        u = (k + lag / r) * r
        now = (1 - kappa) * now + a * r * (1 - tau / r * np.exp(-u / tau) * (1 - np.exp(-r / tau)))
        want.append(now)
    assert diff == pytest.approx(want, abs=0.005 * abs(a))
    assert diff[-1] == pytest.approx(a * r / kappa, rel=0.002)
    assert (diff[-1] > 0) == (a > 0)            # a ring that speeds up leads more
    assert "start-up settling" in done.stdout


@pytest.mark.parametrize("args", [["--creep-ui", 0.01], ["--creep-ui", 0.01, "--creep-periods", 0],
                                  ["--creep-ui", 0.2, "--creep-periods", 5], ["--creep-periods", 5],
                                  ["--creep-ui", "x", "--creep-periods", 5], ["--creep-ui", 0.01, "--creep-periods", "nan"]])
def test_bad_ring_settling_refused(model, args):
    done = run(model, "--params", GOOD, "--scenario", "freqstep", "--band", 5, "--fine", 51, "--fref-step-pct", 0.5,
               *args)
    assert done.returncode != 0
    assert no_figure(done.stdout)


@pytest.mark.parametrize("args", [["--fref-step-pct", 0], ["--fref-step-pct", 2], ["--fref-step-pct", -2.5],
                                  ["--fref-step-pct", "1x"], [], ["--fref-step-pct", 0.5, "--periods", 3],
                                  ["--fref-step-pct", 0.5, "--band", 5], ["--fref-step-pct", 0.5, "--step-ui", 0.1]])
def test_bad_freqstep_refused(model, args):
    done = run(model, "--params", GOOD, "--scenario", "freqstep", *args)
    assert done.returncode != 0
    assert no_figure(done.stdout)


def test_freqstep_without_lock_fails(model):
    done = run(model, "--params", GOOD, "--scenario", "freqstep", "--band", 0, "--fine", 0, "--fref-step-pct", 0.5)
    assert done.returncode != 0 and "no lock" in done.stderr
    assert no_figure(done.stdout)


def test_code_kick_in_the_ramp(model, tmp_path):
    # each tracking step of the ramp's fine code is kicked once with code_kick_ui, never without
    # it (the kick's size and sign are the C++ test code_kick's known answer)
    plain = run(model, "--params", TT, "--scenario", "ramp", "--supply-dir", "down", *SHORT_RAMP)
    kicked = run(model, "--params", variant(TT, tmp_path / "kick.txt", {}, "code_kick_ui 0.05\n"), "--scenario", "ramp",
                 "--supply-dir", "down", *SHORT_RAMP)
    assert plain.returncode == 0 and kicked.returncode == 0, plain.stderr + kicked.stderr
    names = ["ramp_code_kicks", "ramp_tracking_steps"]
    a, b = lm.parse_figures(plain.stdout, names), lm.parse_figures(kicked.stdout, names)
    assert a["ramp_code_kicks"] == 0 and a["ramp_tracking_steps"] > 0
    assert b["ramp_code_kicks"] == b["ramp_tracking_steps"] > 0
