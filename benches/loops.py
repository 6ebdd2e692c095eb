"""`make loops`: the whole transistor loop (bench loop, benches/loop.py) at tt in five runs side by
side, and their record, docs/sweeps/loops_tt.md.

Runs, each `signoff sim signoff/emilc.toml loop --corner tt --out build/loops/NAME` with the loop
bench's parameters in the environment (which signoff passes on to the bench):
- n12, n14: N = 12 and 14 (the ring at 2.4 and 2.8 GHz), each from its own preset search, 27 C;
- t0, t105: N = 16 at 0 C and at 105 C (tt process and supplies), the codes held at those that the
  C++ loop model's tracking holds there after a trim at 27 C (its `trimhold` scenario: the cold
  start at 27 C, the temperature ramped to 0 or 105 C in 10 ms with tracking on, 200 us held) on
  the committed parameter file tests/cases/model_params_tt.txt (bench model at tt on the extracted
  ring and injector);
- n12l: N = 12 as n12 with 14 injected periods before the phase step in place of 8.

While the runs go, every new `* ` and figure line of each bench's log (signoff writes the bench's
stdout and stderr to OUT/spec/loop/tt/command.log) is printed with the run's name; when a run
ends, its figures. Then the model's static phase at each run's codes (the `step` scenario on the
parameter file that the run's block side wrote, at its N; for t0 and t105 also the trim's own),
and the record is written. `--record-only` writes the record from the run folders as they are.
A run already going in its folder (OUT/NAME.json beside it names a live process) is followed, not
started again.
"""

import argparse
import datetime
import json
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from benchlib import BANDS, FINES, ROOT, meas  # noqa: E402
import loopfit  # noqa: E402

OUT = ROOT / "build" / "loops"
RECORD = ROOT / "docs" / "sweeps" / "loops_tt.md"
MODEL = ROOT / "build" / "model" / "emilc_model"
COMMITTED = ROOT / "tests" / "cases" / "model_params_tt.txt"
TRIM_C = 27.0
JOBS = "4"                            # the pool's slots for these runs: at most 4 ngspice runs at once
POLL_S = 20
STEP_UI, STEP_PERIODS = 0.1, 20       # the model's step scenario, as bench loop runs it
FIGURES = ("locked", "power_mw", "ref_spur_dbc", "model_error_pct", "vce_max_v", "ic_max_ma_per_nx")


class LoopsError(Exception):
    """A run or a record that can't be read."""


def runs():
    """The runs: name, N, temperature (None: the corner's 27 C), whether the codes come from the
    model's trim, the injected periods before the phase step (None: the bench's 8). n12l is N = 12
    with 14 periods before the step: with 8, run n12 had not settled there (its realignment is slow
    on the start's side; docs/failures/loop-n12-step-settling.md)."""
    return [{"name": "n12", "n": 12, "temp_c": None, "trimmed": False, "lock_periods": None},
            {"name": "n14", "n": 14, "temp_c": None, "trimmed": False, "lock_periods": None},
            {"name": "t0", "n": 16, "temp_c": 0.0, "trimmed": True, "lock_periods": None},
            {"name": "t105", "n": 16, "temp_c": 105.0, "trimmed": True, "lock_periods": None},
            {"name": "n12l", "n": 12, "temp_c": None, "trimmed": False, "lock_periods": 14}]


def bench_env(run, codes=None):
    """The loop bench's parameters for a run (benches/loop.py loop_settings)."""
    env = {"EMILC_LOOP_N": str(run["n"]), "EMILC_JOBS": JOBS, "PYTHONUNBUFFERED": "1"}
    if run["temp_c"] is not None:
        env["EMILC_LOOP_TEMP_C"] = f"{run['temp_c']:g}"
    if codes is not None:
        env["EMILC_LOOP_CODES"] = f"{codes[0]},{codes[1]}"
    if run.get("lock_periods") is not None:
        env["EMILC_LOOP_LOCK_PERIODS"] = str(run["lock_periods"])
    return env


def command(folder):
    return ["signoff", "sim", "signoff/emilc.toml", "loop", "--corner", "tt", "--out", str(folder)]


def bench_log(folder):
    return Path(folder) / "spec" / "loop" / "tt" / "command.log"


def bench_dir(folder):
    return Path(folder) / "spec" / "loop" / "tt"


# ---- the bench's log ---------------------------------------------------------------------------

def parse_bench_log(text):
    """What a loop bench's log says: {"figures": {name: value}, "codes": (band, fine) or None,
    "free_ghz", "settled_ui" (the whole loop's settled phase), "curve_lock_ui" (the curve run's
    lock phase), "drift_ui", "lock_ui" (the curve's lock point from the zero-drift lock), "kappa",
    "cpu_min", "failures": [lines]}. Absent items are None; a figure line that is not a number
    raises LoopsError."""
    out = {"figures": {}, "codes": None, "free_ghz": None, "settled_ui": None, "curve_lock_ui": None,
           "drift_ui": None, "lock_ui": None, "kappa": None, "cpu_min": None, "views": None, "failures": []}
    for line in text.splitlines():
        figure = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if figure and figure[1] in FIGURES:
            try:
                out["figures"][figure[1]] = float(figure[2])
            except ValueError:
                raise LoopsError(f"figure line {line.strip()!r}: not a number") from None
            continue
        found = re.match(r"\* preset codes at \w+: band (\d+), fine (\d+)\b.*?free-running ([0-9.]+) GHz", line)
        if found:
            out["codes"] = (int(found[1]), int(found[2]))
            out["free_ghz"] = float(found[3])
        found = re.match(r"\* static phase at .*the whole loop settled at ([-+0-9.]+) UI.*locked at ([-+0-9.]+) UI, "
                         r"its free-running drift ([-+0-9.]+) UI a period, its lock point ([-+0-9.]+) UI", line)
        if found:
            out["settled_ui"], out["curve_lock_ui"], out["drift_ui"], out["lock_ui"] = map(float, found.groups())
            views = re.match(r"\* static phase at \w+ \((.*), ngspice\)", line)
            out["views"] = views[1] if views else None
        found = re.match(r"\* block side at .*: kappa ([0-9.]+)", line)
        if found:
            out["kappa"] = float(found[1])
        found = re.match(r"\* loop: ngspice CPU ([0-9.]+) minutes", line)
        if found:
            out["cpu_min"] = float(found[1])
        if (re.match(r"loop: ", line) or "NOT MEASURED" in line or line.startswith("* out of rating")
                or "sparse solver" in line or "Traceback" in line or re.search(r"\w+Error\b", line)):
            out["failures"].append(line.strip())
    return out


def progress_lines(text):
    """The lines of a bench's log worth showing while it runs: its `* ` lines, figures and errors,
    each cut to 240 characters."""
    shown = []
    for line in text.splitlines():
        if line.startswith("* ") or re.fullmatch(r"\w+ = \S+", line.strip()) or line.startswith("loop: "):
            shown.append(line if len(line) <= 240 else line[:237] + "...")
    return shown


# ---- the model ---------------------------------------------------------------------------------

def model(params_path, scenario, *options):
    """One run of the C++ loop model; its output, or LoopsError with its message."""
    if not MODEL.is_file():
        raise LoopsError(f"{MODEL} is missing: `make model` first")
    done = subprocess.run([str(MODEL), "--params", str(params_path), "--scenario", scenario, *map(str, options)],
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, stdin=subprocess.DEVNULL)
    if done.returncode != 0:
        raise LoopsError(f"model {scenario} on {params_path}: " + " / ".join(done.stdout.strip().splitlines()[-2:]))
    return done.stdout


def model_figures(text, names):
    try:
        return meas.figures_from_log(text, list(names))
    except meas.MeasureError as error:
        raise LoopsError(f"the model's output: {error}") from None


TRIM_FIGURES = ("trimhold_band_trim", "trimhold_fine_trim", "trimhold_band", "trimhold_fine", "trimhold_locked",
                "trimhold_tracking_steps", "trimhold_flag_events", "trimhold_static_ui", "trimhold_static_error_ui")


def trimhold(params_path, temp_c):
    return model_figures(model(params_path, "trimhold", "--trim-c", f"{TRIM_C:g}", "--temp-c", f"{temp_c:g}"),
                         TRIM_FIGURES)


def model_static(params_path, codes, n):
    """The model held at the codes (its step scenario, as bench loop runs it) on a parameter file:
    {"static_ui" (theta, in the loop bench's sign: ring early reads lower), "static_error_ui" (the
    error that the realignment sees, the model's sign: ring early reads higher)}."""
    figs = model_figures(model(params_path, "step", "--band", codes[0], "--fine", codes[1], "--step-ui",
                               f"{STEP_UI:g}", "--periods", STEP_PERIODS, "--n", n),
                         ("step_static_ui", "step_static_error_ui"))
    return {"static_ui": -figs["step_static_ui"], "static_error_ui": figs["step_static_error_ui"]}


def with_code_frequency(text, code, hz, note):
    """A parameter file's text with one more code line: the preset code at its measured
    free-running frequency (replacing a sampled one there), so that the model's ring runs at the
    code's own frequency rather than the table's chord between its samples."""
    params, table = loopfit.read_params(text, BANDS, FINES - 1)
    if not (hz and hz > 0):
        raise LoopsError(f"no free-running frequency for code {code}: {hz!r}")
    table = dict(table)
    table[tuple(code)] = float(hz)
    out = loopfit.format_params(params, table, [note])
    loopfit.read_params(out, BANDS, FINES - 1)
    return out


def read_step_errors(text):
    """The whole loop's step errors (UI) from the loop bench's loop.csv: the step_error_ui column,
    from the step's period on, in order (the bench leaves it empty elsewhere). A missing column, a
    field that is not a number, a gap inside the filled run or fewer than 3 values raise LoopsError."""
    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise LoopsError("loop.csv is empty")
    head = lines[0].split(",")
    if "step_error_ui" not in head:
        raise LoopsError("loop.csv has no step_error_ui column")
    col = head.index("step_error_ui")
    values, ended = [], False
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        if len(fields) != len(head):
            raise LoopsError(f"loop.csv:{number}: {len(fields)} fields, {len(head)} expected")
        field = fields[col].strip()
        if not field:
            ended = ended or bool(values)
            continue
        if ended:
            raise LoopsError(f"loop.csv:{number}: a step error after a gap")
        try:
            value = float(field)
        except ValueError:
            raise LoopsError(f"loop.csv:{number}: step error {field!r} is not a number") from None
        if not math.isfinite(value):
            raise LoopsError(f"loop.csv:{number}: step error {field!r} is not finite")
        values.append(value)
    if len(values) < 3:
        raise LoopsError(f"loop.csv: {len(values)} step errors, at least 3 needed")
    return values


def model_step_error_pct(params_path, codes, n, errors):
    """The loop bench's model_error_pct (loopfit.model_error_pct, the model's step response in the
    bench's sign against the whole loop's errors) on another parameter file."""
    out = model(params_path, "step", "--band", codes[0], "--fine", codes[1], "--step-ui", f"{STEP_UI:g}",
                "--periods", len(errors) - 1, "--n", n)
    try:
        predicted = -loopfit.read_model_step(out, len(errors) - 1)
        return loopfit.model_error_pct(errors, predicted, STEP_UI, first=0)["model_error_pct"]
    except meas.MeasureError as error:
        raise LoopsError(f"the model's step on {params_path}: {error}") from None


def console_misses(text):
    """The rows that signoff sim's console says were missed or not measured ("row NAME, missed on ...",
    "row NAME, not measured: ...")."""
    return [line.strip() for line in text.splitlines() if re.match(r"row \w+, (missed|not measured)\b", line.strip())]


def whole_from_zero_drift(bench):
    """The whole loop's static error from the zero-drift lock in the model's sign (ring early reads
    higher): the curve run's lock point e_s, moved by what the whole loop settled at against the
    curve run's lock phase (both in the bench's sign, which is the model's reversed). None where
    the log lacks one of them."""
    if None in (bench["lock_ui"], bench["settled_ui"], bench["curve_lock_ui"]):
        return None
    return bench["lock_ui"] - float(meas.wrap(bench["settled_ui"] - bench["curve_lock_ui"]))


# ---- running ------------------------------------------------------------------------------------

def alive(pid):
    try:
        os.kill(pid, 0)
    except OSError:
        return False
    return True


class Run:
    """One signoff sim of the loop bench in OUT/NAME; started, or followed where it is going."""

    def __init__(self, spec, out, codes=None):
        self.spec, self.folder = spec, Path(out) / spec["name"]
        self.codes, self.process, self.pid, self.offset = codes, None, None, 0
        self.info = None

    def start(self):
        self.folder.parent.mkdir(parents=True, exist_ok=True)
        meta = self.folder.parent / f"{self.spec['name']}.json"
        if meta.is_file():
            old = json.loads(meta.read_text())
            where = str(self.folder.relative_to(ROOT)) if self.folder.is_relative_to(ROOT) else str(self.folder)
            if alive(old["pid"]) and where in Path(f"/proc/{old['pid']}/cmdline").read_text(errors="replace"):
                self.pid, self.info = old["pid"], old
                print(f"[loops] {self.spec['name']}: already running since {old['started']} (pid {old['pid']}), "
                      "followed", flush=True)
                return
            if bench_log(self.folder).is_file():
                # ended: signoff would empty the folder for a new run
                self.info = old
                print(f"[loops] {self.spec['name']}: ended, run {old['started']}; kept (remove {meta.name} and the "
                      "folder to run it again)", flush=True)
                return
        env = bench_env(self.spec, self.codes)
        argv = command(self.folder.relative_to(ROOT) if self.folder.is_relative_to(ROOT) else self.folder)
        console = open(self.folder.parent / f"{self.spec['name']}.console", "w")
        self.process = subprocess.Popen(argv, cwd=ROOT, env=os.environ | env, stdout=console,
                                        stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        self.pid = self.process.pid
        self.info = {"pid": self.pid, "started": now(), "command": " ".join(f"{k}={v}" for k, v in env.items())
                     + " " + " ".join(argv)}
        meta.write_text(json.dumps(self.info))
        print(f"[loops] {self.spec['name']}: started {self.info['started']}: {self.info['command']}", flush=True)

    def running(self):
        if self.process is not None:
            return self.process.poll() is None
        return self.pid is not None and alive(self.pid)

    def new_lines(self):
        log = bench_log(self.folder)
        if not log.is_file():
            return []
        text = log.read_text(errors="replace")
        fresh, self.offset = text[self.offset:], len(text)
        cut = fresh.rfind("\n") + 1         # whole lines only; the rest waits for the next look
        self.offset -= len(fresh) - cut
        return progress_lines(fresh[:cut])


def now():
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def follow(active):
    """Prints each run's new lines until every run has ended, and each run's figures as it ends."""
    ended = set()
    while True:
        show(active)
        for run in active:
            if run.spec["name"] not in ended and not run.running():
                ended.add(run.spec["name"])
                show([run])
                print(f"[loops] {now()}: {run.spec['name']} ended: " + summary(run.folder), flush=True)
        if len(ended) == len(active):
            return
        time.sleep(POLL_S)


def show(active):
    for run in active:
        for line in run.new_lines():
            print(f"[{run.spec['name']}] {line}", flush=True)


def trim_codes(out, log=print):
    """The model's trimhold at 0 and 105 C on the committed parameter file; {temp: {"trim": figures}},
    kept in OUT/trim.json."""
    result = {}
    for temp in (0.0, 105.0):
        result[temp] = {"trim": trimhold(COMMITTED, temp)}
        t = result[temp]["trim"]
        log(f"[loops] model trimhold at {temp:g} C on {COMMITTED.relative_to(ROOT)}: trim band "
            f"{t['trimhold_band_trim']:g} fine {t['trimhold_fine_trim']:g}, held band {t['trimhold_band']:g} fine "
            f"{t['trimhold_fine']:g}, locked {t['trimhold_locked']:g}")
    (Path(out) / "trim.json").write_text(json.dumps({f"{k:g}": v for k, v in result.items()}, indent=1))
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", default=str(OUT))
    parser.add_argument("--record", default=str(RECORD))
    parser.add_argument("--record-only", action="store_true")
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    out.mkdir(parents=True, exist_ok=True)
    specs = runs()
    if not args.record_only:
        print(f"[loops] {now()}: {len(specs)} loop bench runs at tt under {out}, at most {JOBS} ngspice runs at once", flush=True)
        active = [Run(spec, out) for spec in specs if not spec["trimmed"]]
        for run in active:
            run.start()
        trim = trim_codes(out)
        for spec in specs:
            if spec["trimmed"]:
                t = trim[spec["temp_c"]]["trim"]
                run = Run(spec, out, (int(t["trimhold_band"]), int(t["trimhold_fine"])))
                run.start()
                active.append(run)
        follow(active)
    made_by = ("`python3 benches/loops.py --record-only` (the record alone, from the run folders that `make loops` "
               "ran)" if args.record_only else "`make loops` (`python3 benches/loops.py`)")
    text = record(out, specs, made_by)
    Path(args.record).write_text(text)
    print(f"[loops] record written: {args.record}", flush=True)


def summary(folder):
    log = bench_log(folder)
    if not log.is_file():
        return "no bench log"
    b = parse_bench_log(log.read_text(errors="replace"))
    figs = " ".join(f"{k} {v:g}" for k, v in b["figures"].items()) or "no figures"
    return (f"codes {b['codes']}, {figs}, settled phase {b['settled_ui']} UI"
            + (f"; failures: {' | '.join(b['failures'])}" if b["failures"] else ""))


# ---- the record ---------------------------------------------------------------------------------

def fmt(value, spec="+.4f"):
    return "-" if value is None or (isinstance(value, float) and math.isnan(value)) else format(value, spec)


def run_record(out, spec):
    """Everything the record says of one run, read from its folder."""
    folder = Path(out) / spec["name"]
    row = {"spec": spec, "folder": folder, "info": None, "bench": None, "model": None, "model_error": None,
           "trim": None, "verdict": None}
    meta = folder.parent / f"{spec['name']}.json"
    if meta.is_file():
        row["info"] = json.loads(meta.read_text())
    log = bench_log(folder)
    if log.is_file():
        row["bench"] = parse_bench_log(log.read_text(errors="replace"))
    console = folder.parent / f"{spec['name']}.console"
    row["misses"] = []
    if console.is_file():
        text = console.read_text(errors="replace")
        lines = [line for line in text.splitlines() if line.strip()]
        row["verdict"] = lines[-1] if lines else None
        row["misses"] = console_misses(text)
    params = bench_dir(folder) / "model_params.txt"
    row["model_f0"] = None
    if row["bench"] and row["bench"]["codes"] and params.is_file():
        try:
            row["model"] = model_static(params, row["bench"]["codes"], spec["n"])
            f0 = folder.parent / f"{spec['name']}.model_params_f0.txt"
            f0.write_text(with_code_frequency(
                params.read_text(), row["bench"]["codes"], (row["bench"]["free_ghz"] or 0) * 1e9,
                f"{params.relative_to(ROOT) if params.is_relative_to(ROOT) else params} with the preset code at its "
                "measured free-running frequency (the bench's preset line), written by benches/loops.py"))
            row["model_f0"] = model_static(f0, row["bench"]["codes"], spec["n"])
            csv = bench_dir(folder) / "loop.csv"
            if csv.is_file() and "model_error_pct" in row["bench"]["figures"]:
                row["model_f0"]["model_error_pct"] = model_step_error_pct(
                    f0, row["bench"]["codes"], spec["n"], read_step_errors(csv.read_text()))
        except (LoopsError, meas.MeasureError) as error:
            row["model_error"] = str(error)
    trim = Path(out) / "trim.json"
    if spec["trimmed"] and trim.is_file():
        row["trim"] = json.loads(trim.read_text()).get(f"{spec['temp_c']:g}")
        if row["trim"] and row["bench"] and row["bench"]["codes"]:
            t = row["trim"]["trim"]
            if (int(t["trimhold_band"]), int(t["trimhold_fine"])) != tuple(row["bench"]["codes"]):
                row["model_error"] = (row["model_error"] or "") + " the run's codes are not the trim's"
    return row


def record(out, specs, made_by="`make loops` (`python3 benches/loops.py`)"):
    rows = [run_record(out, spec) for spec in specs]
    views = sorted({b["views"] for b in (row["bench"] for row in rows) if b and b["views"]})
    where = Path(out).relative_to(ROOT) if Path(out).is_relative_to(ROOT) else out
    lines = [
        "# The whole transistor loop at N = 12, 14 and 16 (0 C, 105 C), tt",
        "",
        f"Written by {made_by} on {now()} from the run folders under `{where}/`. Transistor figures: ngspice, "
        "schematic with the drawn blocks extracted (capacitance only); the loop bench's banner: "
        + (", ".join(f"`{v}`" for v in views) or "(no run printed it)") + "; corner tt (process and supplies), "
        "each run `signoff sim signoff/emilc.toml loop --corner tt --out DIR` with the loop bench's parameters "
        "in the environment (named per run; signoff passes its environment on to the bench, and each bench's "
        "first line says the mode it read). Model figures: the C++ loop model (build/model/emilc_model), not "
        "transistors.",
        "",
        "The codes of t0 and t105: the model's `trimhold` scenario (a cold start, the trim, at 27 C; the "
        "temperature ramped to 0 or 105 C in 10 ms with tracking on, supplies held; 200 us more; the main "
        "ring's codes then) on the committed parameter file tests/cases/model_params_tt.txt (bench model at tt "
        "on the extracted ring and injector: its code table, temperature and supply coefficients, injection "
        "delay and realignment curve), run by this target; its figures are in `trim.json` beside the run "
        "folders.",
        "",
        "| run | N | temperature | codes (band, fine) | locked | power (mW) | spur (dBc) | static phase, transistors (UI) "
        "| static phase, model (UI) | static error from the zero-drift lock, transistors / model (UI) | model_error_pct "
        "| failures met |",
        "|---|---|---|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        spec, b = row["spec"], row["bench"]
        temp = "27 C" if spec["temp_c"] is None else f"{spec['temp_c']:g} C"
        if spec.get("lock_periods"):
            temp += f" ({spec['lock_periods']} periods before the step)"
        if b is None:
            lines.append(f"| {spec['name']} | {spec['n']} | {temp} | - | not run | - | - | - | - | - | - | no bench log |")
            continue
        f = b["figures"]
        locked = {1.0: "yes", 0.0: "NO"}.get(f.get("locked"), "no figure")
        codes = "-" if b["codes"] is None else f"{b['codes'][0]}, {b['codes'][1]}"
        m = row["model"] or {}
        zero = whole_from_zero_drift(b)
        static_m, error_m = fmt(m.get("static_ui")), fmt(m.get("static_error_ui"))
        if row["model_f0"]:
            static_m += f" (code's f: {row['model_f0']['static_ui']:+.4f})"
            error_m += f" (code's f: {row['model_f0']['static_error_ui']:+.4f})"
        if row["trim"]:
            t = row["trim"]["trim"]
            static_m += f" (trim: {-t['trimhold_static_ui']:+.4f})"
            error_m += f" (trim: {t['trimhold_static_error_ui']:+.4f})"
        fails = list(b["failures"])
        if row["model_error"]:
            fails.append("model: " + row["model_error"])
        fails += [f"signoff: {miss}" for miss in row["misses"]]
        lines.append(
            f"| {spec['name']} | {spec['n']} | {temp} | {codes} | {locked} | {fmt(f.get('power_mw'), '.3f')} | "
            f"{fmt(f.get('ref_spur_dbc'), '.2f')} | {fmt(b['settled_ui'])} | {static_m} | "
            f"{fmt(zero)} / {error_m} | {fmt(f.get('model_error_pct'), '.2f')}"
            + (f" (code's f: {row['model_f0']['model_error_pct']:.2f})"
               if row["model_f0"] and "model_error_pct" in row["model_f0"] else "") + " | "
            + ("; ".join(x.replace("|", "/") for x in fails) or "none") + " |")
    lines += [
        "",
        "Columns: locked, power (both supplies) and spur (tap t0, 200 MHz from its carrier, which is N x 50 MHz) "
        "are the loop bench's figures over its last 20 reference periods. Static phase, transistors: the whole "
        "loop's settled phase against the reference as the bench reads it (meas.lock_figures: the ring's last rising "
        "edge before the reference's crossing at its pin, less that crossing, in ring UI; a ring early reads lower). "
        "Static phase, model: the model's step scenario held at the same codes, N and temperature on the parameter "
        "file that the run's block side wrote (its code table, the curve run's realignment curve and kappa at these "
        "codes, at this temperature), its settled theta in the same sign. The model's absolute phase sets the ring's "
        "edge at the injection instant when the drift is zero; the transistors' does not (their pulse lands away "
        "from the ring's edge), so the two absolute figures differ by that offset. The next column compares what "
        "the detuning adds: on transistors the curve run's lock point from its zero-drift lock (e_s, "
        "meas/realign.py) moved by what the whole loop settled at against the curve run's lock phase; in the model "
        "the settled error that its realignment sees; both with a ring early reading higher. `code's f:` gives the "
        "model's two figures on that file with the preset code added at its measured free-running frequency: the "
        "block side's table samples each band at fine 0, 42, 85 and 127 only, and its straight line between them "
        "runs some 0.2 % above the ring at codes between (t0, t105), which moves the model's lock point; "
        "model_error_pct beside it (`code's f:`) is the bench's comparison made again, on the whole loop's step "
        "errors of the run's loop.csv, with the model on that file. "
        "For t0 and t105, `trim:` "
        "gives the same two model figures held at the trim's codes on the committed parameter file (27 C, its "
        "coefficients carrying the ring and the delay to the temperature): the model's own prediction from the "
        "27 C trim.",
        "",
    ]
    for row in rows:
        spec, b = row["spec"], row["bench"]
        lines.append(f"## Run {spec['name']}: N = {spec['n']}, "
                     + ("27 C (the corner's)" if spec["temp_c"] is None else f"{spec['temp_c']:g} C")
                     + (f", {spec['lock_periods']} injected periods before the phase step"
                        if spec.get("lock_periods") else ""))
        lines.append("")
        if row["info"]:
            lines.append(f"- command (started {row['info']['started']}): `{row['info']['command']}`"
                         + (f"; {row['info']['note']}" if row["info"].get("note") else ""))
        lines.append(f"- folder: `{row['folder'].relative_to(ROOT) if row['folder'].is_relative_to(ROOT) else row['folder']}`"
                     f" (bench log `spec/loop/tt/command.log`)")
        if row["verdict"]:
            lines.append(f"- signoff's last line: `{row['verdict']}`; rows missed: "
                         + ("; ".join(row["misses"]) if row["misses"] else "none"))
        if b is None:
            lines += ["- no bench log: not run", ""]
            continue
        lines.append(f"- codes: {b['codes']}, free-running {fmt(b['free_ghz'], '.4f')} GHz"
                     + (" (held: the model's trim, below)" if spec["trimmed"] else " (the bench's preset search)"))
        lines.append("- figures: " + (", ".join(f"{k} = {v:g}" for k, v in b["figures"].items()) or "none printed"))
        lines.append(f"- curve run at these codes: lock phase {fmt(b['curve_lock_ui'])} UI, free-running drift "
                     f"{fmt(b['drift_ui'])} UI a period, lock point {fmt(b['lock_ui'])} UI from the zero-drift lock, "
                     f"kappa {fmt(b['kappa'], '.4f')}")
        if row["model"]:
            lines.append(f"- model held at the codes (step scenario, N = {spec['n']}, the run's parameter file): "
                         f"static phase {row['model']['static_ui']:+.4f} UI (bench sign), error the realignment sees "
                         f"{row['model']['static_error_ui']:+.4f} UI")
        if row["model_f0"]:
            lines.append(f"- the same with the code at its measured frequency ({spec['name']}.model_params_f0.txt): "
                         f"static phase {row['model_f0']['static_ui']:+.4f} UI, error {row['model_f0']['static_error_ui']:+.4f} UI")
        if row["trim"]:
            t = row["trim"]["trim"]
            lines.append(f"- the model's trim (trimhold, 27 C -> {spec['temp_c']:g} C in 10 ms, 200 us held, on "
                         f"{COMMITTED.relative_to(ROOT)}): trim band {t['trimhold_band_trim']:g} fine "
                         f"{t['trimhold_fine_trim']:g}, held band {t['trimhold_band']:g} fine {t['trimhold_fine']:g}, "
                         f"locked {t['trimhold_locked']:g}, {t['trimhold_tracking_steps']:g} tracking steps; held at those "
                         f"codes at {spec['temp_c']:g} C: static phase {-t['trimhold_static_ui']:+.4f} UI (bench sign), "
                         f"error {t['trimhold_static_error_ui']:+.4f} UI")
        if b["cpu_min"] is not None:
            lines.append(f"- ngspice CPU: {b['cpu_min']:g} minutes")
        met = b["failures"] + [f"signoff: {miss}" for miss in row["misses"]]
        lines.append("- failures met: " + ("; ".join(met) if met else "none"))
        if row["model_error"]:
            lines.append(f"- model: {row['model_error']}")
        lines.append("")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    try:
        main()
    except (LoopsError, meas.MeasureError, OSError) as error:
        sys.exit(f"loops: {error}")
