"""`make loops` (benches/loops.py) and the loop bench's mode parameters (benches/loop.py
loop_settings, benches/model.py set_mode): known answers, and garbled or missing input refused."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402
import loops  # noqa: E402
import model  # noqa: E402
from benchlib import BenchError, meas  # noqa: E402


# ---- the loop bench's parameters ----------------------------------------------------------------

def test_settings_default_to_the_signoff_run():
    default = {"n": 16, "temp_c": None, "codes": None, "lock_periods": None}
    assert loop.loop_settings({}) == default
    assert loop.loop_settings({"EMILC_LOOP_N": "", "EMILC_LOOP_CODES": " "}) == default
    assert loop.LOCK_PERIODS == 8 and loop.PERIODS == 34
    # the module itself, imported with none of them set, is the sign-off's N = 16
    assert loop.N == 16 and loop.TARGET == 3.2e9 and loop.T_RING == pytest.approx(312.5e-12, rel=1e-12)


def test_settings_read_n_temperature_and_codes():
    got = loop.loop_settings({"EMILC_LOOP_N": "12", "EMILC_LOOP_TEMP_C": "-0.5", "EMILC_LOOP_CODES": "5, 97",
                              "EMILC_LOOP_LOCK_PERIODS": "14"})
    assert got == {"n": 12, "temp_c": -0.5, "codes": (5, 97), "lock_periods": 14}
    assert loop.loop_settings({"EMILC_LOOP_TEMP_C": "105"})["temp_c"] == 105.0


@pytest.mark.parametrize("env", [{"EMILC_LOOP_N": "17"}, {"EMILC_LOOP_N": "11"}, {"EMILC_LOOP_N": "1e1"},
                                 {"EMILC_LOOP_N": "14.0"}, {"EMILC_LOOP_TEMP_C": "hot"},
                                 {"EMILC_LOOP_TEMP_C": "400"}, {"EMILC_LOOP_CODES": "8,0"},
                                 {"EMILC_LOOP_CODES": "3"}, {"EMILC_LOOP_CODES": "3,128"},
                                 {"EMILC_LOOP_CODES": "-1,5"}, {"EMILC_LOOP_CODES": "3;5"},
                                 {"EMILC_LOOP_LOCK_PERIODS": "3"}, {"EMILC_LOOP_LOCK_PERIODS": "31"},
                                 {"EMILC_LOOP_LOCK_PERIODS": "ten"}])
def test_settings_refuse_garbled_values(env):
    with pytest.raises(BenchError):
        loop.loop_settings(env)


def test_set_mode_moves_target_and_ui_and_refuses_other_modes():
    try:
        model.set_mode(12)
        assert model.TARGET == 2.4e9 and model.T_RING == pytest.approx(1 / 2.4e9, rel=1e-12)
        assert model.free_drift_ui(2.4e9 * 1.001) == pytest.approx(0.012, rel=1e-9)
        model.set_mode(14)
        assert model.TARGET == 2.8e9 and model.N == 14
        for bad in (11, 17, 16.0, "16", True):
            with pytest.raises(BenchError):
                model.set_mode(bad)
    finally:
        model.set_mode(16)
    assert (model.N, model.TARGET, model.T_RING) == (16, 3.2e9, model.T_REF / 16)


# ---- the bench's log ------------------------------------------------------------------------------

LOG = """* mode: N = 12 (the ring at 2.4 GHz, tap t0 at 600 MHz), 27 C (the corner's), codes from the preset search
* preset codes at tt: band 2, fine 76, free-running 2.4005 GHz (+0.02 % from 2.4 GHz); 5 transients
* static phase at tt (extracted injector and ring, schematic otherwise, ngspice), N = 12, 27 C, band 2 fine 76: the whole loop settled at -0.2431 UI against the reference (the last judged period); the curve run at these codes locked at -0.2502 UI, its free-running drift +0.0025 UI a period, its lock point +0.0061 UI from the zero-drift lock
* block side at tt (extracted injector and ring, schematic otherwise): kappa 0.4123 at the loop's preset code, injection delay 544.0 ps
* model_error_pct NOT MEASURED at tt: the whole loop's step response: not settled
locked = 1
power_mw = 41.250
ref_spur_dbc = -38.12
vce_max_v = 1.3012
ic_max_ma_per_nx = 1.2000
* loop: ngspice CPU 61.5 minutes
"""


def test_bench_log_known_answer():
    b = loops.parse_bench_log(LOG)
    assert b["codes"] == (2, 76) and b["free_ghz"] == 2.4005
    assert b["figures"] == {"locked": 1.0, "power_mw": 41.25, "ref_spur_dbc": -38.12, "vce_max_v": 1.3012,
                            "ic_max_ma_per_nx": 1.2}
    assert (b["settled_ui"], b["curve_lock_ui"], b["drift_ui"], b["lock_ui"]) == (-0.2431, -0.2502, 0.0025, 0.0061)
    assert b["kappa"] == 0.4123 and b["cpu_min"] == 61.5
    assert len(b["failures"]) == 1 and "NOT MEASURED" in b["failures"][0]
    # e_s moved by what the whole loop settled at against the curve run, in the model's sign
    assert loops.whole_from_zero_drift(b) == pytest.approx(0.0061 - (-0.2431 + 0.2502), abs=1e-12)


def test_bench_log_failures_and_garbled_figures():
    b = loops.parse_bench_log("* mode: N = 14\nloop: 21 injected reference edges in the whole run, 35 expected\n")
    assert b["codes"] is None and b["figures"] == {} and b["settled_ui"] is None
    assert b["failures"] == ["loop: 21 injected reference edges in the whole run, 35 expected"]
    assert loops.whole_from_zero_drift(b) is None
    with pytest.raises(loops.LoopsError):
        loops.parse_bench_log("locked = yes\n")


def test_progress_lines_keep_comments_figures_and_errors():
    shown = loops.progress_lines("ngspice noise\n* a comment\nlocked = 1\nloop: it failed\n" + "* " + "x" * 400 + "\n")
    assert shown[:3] == ["* a comment", "locked = 1", "loop: it failed"]
    assert len(shown) == 4 and len(shown[3]) == 240 and shown[3].endswith("...")


CSV_HEAD = "period,t_ns,ring_cycles,phase_error_ui,step_error_ui,model_step_error_ui,ring_ghz\n"


def test_step_errors_from_loop_csv_known_answer():
    rows = ["0,5.5,12,-0.357,,,2.4", "1,10.5,12,-0.2,,,2.4", "2,15.5,12,-0.1,-0.10000,-0.10020,2.4",
            "3,20.5,12,0,-0.06910,-0.08780,2.4", "4,25.5,12,0,-0.03950,-0.07420,2.4", "5,30.5,12,0,,,2.4"]
    assert loops.read_step_errors(CSV_HEAD + "\n".join(rows) + "\n") == [-0.1, -0.0691, -0.0395]


@pytest.mark.parametrize("body", ["", "period,t_ns\n0,1\n",
                                  "2,15.5,12,-0.1,-0.1,-0.1,2.4\n3,20.5,12,0,x,-0.08,2.4\n4,1,12,0,-0.03,0,2.4\n",
                                  "2,15.5,12,-0.1,-0.1,-0.1,2.4\n3,20.5,12,0,,,2.4\n4,1,12,0,-0.03,0,2.4\n5,1,1,0,-0.02,0,2\n",
                                  "2,15.5,12,-0.1,-0.1,-0.1,2.4\n3,20.5,12,0,-0.05,-0.08\n",
                                  "2,15.5,12,-0.1,-0.1,-0.1,2.4\n3,20.5,12,0,nan,0,2.4\n4,1,12,0,-0.03,0,2.4\n",
                                  "2,15.5,12,-0.1,-0.1,-0.1,2.4\n3,20.5,12,0,-0.05,-0.08,2.4\n"])
def test_step_errors_refuse_garbled_csv(body):
    text = body if body.startswith("period") or not body else CSV_HEAD + body
    with pytest.raises(loops.LoopsError):
        loops.read_step_errors(text)


def test_code_frequency_added_to_a_parameter_file():
    committed = (Path(__file__).resolve().parent / "cases" / "model_params_tt.txt").read_text()
    text = loops.with_code_frequency(committed, (6, 72), 3.1545e9, "a test")
    params, table = loop.loopfit.read_params(text, 8, 127)
    old, old_table = loop.loopfit.read_params(committed, 8, 127)
    assert table[(6, 72)] == pytest.approx(3.1545e9, rel=1e-6)
    assert len(table) == len(old_table) + ((6, 72) not in old_table)
    assert params["kappa"] == old["kappa"] and params["realign"] == old["realign"]
    with pytest.raises(loops.LoopsError):
        loops.with_code_frequency(committed, (6, 72), None, "no frequency")


def test_console_misses():
    text = ("row power, met on the schematic: 56.243 mW (at most 90) at tt\n"
            "row ref_spur, missed on the schematic: -32.12 dBc (at most -35) at tt\nNot a sign-off.\n")
    assert loops.console_misses(text) == ["row ref_spur, missed on the schematic: -32.12 dBc (at most -35) at tt"]
    assert loops.console_misses("row power, met on the schematic: 1 mW\n") == []
    assert loops.console_misses("row model_agreement, not measured: 1 of 1 runs gave no value\n") == [
        "row model_agreement, not measured: 1 of 1 runs gave no value"]
