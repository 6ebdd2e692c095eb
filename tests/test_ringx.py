"""The ringx bench (benches/ringx.py): the wire estimate it reads from the top level, its deck, and
its figure end to end on a stand-in ngspice session whose ring runs at a known frequency."""

import sys
from pathlib import Path

import numpy as np
import pytest

from standin import RecordingSession  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import benchlib  # noqa: E402
import ringx  # noqa: E402


def test_cw_ring_div_known_answer():
    text = "* top\n.param cw_ring_div=8.4f\n.subckt emilc_top a b\n.ends\n"
    assert ringx.top_param(text, "cw_ring_div") == "8.4f"
    assert ringx.top_param(text + ".param cw_inj_ring=11.2f\n", "cw_inj_ring") == "11.2f"


@pytest.mark.parametrize("text", ["* no such line\n", ".param cw_ring_div=8.4f\n.param cw_ring_div=9f\n",
                                  ".param cw_ring_div=8.4x\n", ".param cw_ring_div={cw}\n"])
def test_cw_ring_div_missing_or_garbled(text):
    with pytest.raises(benchlib.BenchError):
        ringx.top_param(text, "cw_ring_div")


def test_circuit_holds_the_loads_and_the_top_code():
    text = ringx.circuit("8.4f", "8.6f", "11.2f")
    assert "xring vddh 0 ib c0 c1 c2 f0 f1 f2 f3 f4 f5 f6 xp xn op on ring" in text
    assert "cwop op 0 8.4f" in text and "cw1n d1n 0 8.6f" in text
    assert "xinj vddh 0 ibi 0 vdd xp xn injector" in text
    assert "cwxp xp 0 11.2f" in text and "cwxn xn 0 11.2f" in text
    for bit in range(3):
        assert f"vc{bit} c{bit} 0 {{vdd*1}}" in text          # band 7
    for bit in range(7):
        assert f"vf{bit} f{bit} 0 {{vdd*1}}" in text          # fine 127
    assert text.count("dc 5e-05") == 3


def sine(f, stop, step=2e-12):
    t = np.arange(0.0, stop, step)
    return {"time": t, "ringd": np.sin(2 * np.pi * f * t)}


def test_late_frequency_known_answer():
    assert ringx.late_frequency(sine(3.3e9, benchlib.RING_STOP)) == pytest.approx(3.3e9, rel=2e-3)


def test_late_frequency_too_few_cycles():
    with pytest.raises(benchlib.meas.MeasureError):
        ringx.late_frequency(sine(0.4e9, benchlib.RING_STOP))


class StandInSession(RecordingSession):
    """Each transient writes its wrdata file with a sine at `hz` (none when hz is None)."""
    made, hz = [], 3.61e9

    def do(self, *commands, pause=False):
        _, _, stop, name = self.read_commands(commands)
        if stop is None or StandInSession.hz is None:
            return ""
        t = np.arange(0.0, stop, 2e-12)
        np.savetxt(self.folder / name, np.column_stack([t, np.sin(2 * np.pi * StandInSession.hz * t)]),
                   header="time ringd", comments="")
        return ""


@pytest.fixture
def bench_env(tmp_path, monkeypatch):
    header, netlist = tmp_path / "header.spice", tmp_path / "netlist.spice"
    header.write_text(".temp 105\n")
    netlist.write_text(".subckt ring a\n.ends\n")
    for key, value in {"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist, "SIGNOFF_DIR": tmp_path,
                       "SIGNOFF_CORNER": "slow", "SIGNOFF_VDD": "1.14", "SIGNOFF_VDDH": "2.375",
                       "SIGNOFF_TEMP": "105"}.items():
        monkeypatch.setenv(key, str(value))
    monkeypatch.setattr(benchlib, "NgspiceSession", StandInSession)
    monkeypatch.setattr(benchlib, "_solver_notes", [])
    StandInSession.made = []
    return tmp_path


def test_main_prints_the_ring_frequency(bench_env, capsys, monkeypatch):
    monkeypatch.setattr(StandInSession, "hz", 3.61e9)
    ringx.main()
    out = capsys.readouterr().out
    assert "fmax_ghz = 3.6100" in out
    session = StandInSession.made[0]
    assert session.solver == "KLU"
    assert ".include" in session.deck and "injector.sp" in session.deck and "cmldiv2.sp" in session.deck


def test_main_without_a_waveform_fails(bench_env, monkeypatch):
    monkeypatch.setattr(StandInSession, "hz", None)
    with pytest.raises(benchlib.meas.MeasureError):
        ringx.main()


def test_main_not_run_by_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(benchlib.BenchError):
        ringx.main()
