"""Bench flow: the controller emilc_ctrl through the kit's stock OpenROAD flow, then its slacks.

    python3 flow/run.py          (signoff's `flow` bench; `make flow` by hand)

1. Runs `make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk` (ORFS, platform ihp-sg13g2,
   RTL read by read_slang, corners slow and fast repaired together, OR_SEED fixed) with
   WORK_HOME, and so results/, logs/, reports/ and objects/, in this bench's own folder:
   $SIGNOFF_DIR/orfs when signoff runs it, else build/flow/orfs; emptied first, so that no run
   reuses another's results. Never inside $FLOW_HOME or the repository's tracked files.
2. Reports from its own openroad sessions on the final layout (flow/report.tcl): 6_final.odb with
   the flow's extraction 6_final.spef and flow/constraint.sdc (clocks propagated, each clock's
   uncertainty for setup and hold, 5 % early and late derate), one session per corner with that
   corner's Liberty loaded alone: slow (1.08 V, 125 C) and fast (1.32 V, -40 C) for setup, hold,
   recovery and removal, check_setup and Liberty's slew, capacitance and fanout limits (and
   antennas, at slow), typical (1.20 V, 25 C) for cells, area and power. The derates printed are
   read back from the constraints as the timer held them (write_sdc), not typed here: on data
   paths and on clock paths apart. The router's violations come from its metrics
   (logs/.../5_2_route.json).
3. Checks the flow's synthesised netlist (results/.../1_2_yosys.v) against the typical Liberty:
   every flop has its reset (meas/reset_check.py).
Prints, as `name = value` lines (OpenSTA on the routed layout with the flow's OpenRCX extraction;
no ngspice):
   setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns  the worst
       over every check;
   setup_slack_PART_CORNER_ns for PART logic (the groups of clk, ckm and ckr), sync (the
       synchronisers' stage-to-stage paths against their 1.0 ns bound, group sync_pairs) and gray
       (the Gray buses against their bound under one ring/32 period, group gray_bus);
       hold_slack_PART_CORNER_ns for logic and sync; recovery_slack_CORNER_ns and
       removal_slack_CORNER_ns (the synchronised resets, group asynchronous);
   route_violations, antenna_violations;
   unconstrained_endpoints and timing_check_warnings (check_setup's other kinds: unclocked
       registers, loops, clocks on one pin, ...), slew_violations, cap_violations,
       fanout_violations: each the larger count of the two corners;
   non_reset_flops (flops of the synthesised netlist without their reset);
   derate_pct (the lesser of the two), derate_data_pct, derate_clock_pct;
   ring_period_ns (the period of ckm and ckr, the looser of the two, read back from the
       constraints as the timer held them at both corners, which must agree);
   cells, area_um2, power_mw;
and `* ` comments for the rest (each group's slack, each corner's counts). A step that fails, a
report or section missing, a line that does not read, or a path group that no part names: exit
1, and no figure is printed (the figures are printed only once every one of them has been read;
a count is never 0 for a report that was not read). Each count and slack is held by a row of
signoff/emilc.toml or of the locked limits.

CPU: the flow's steps run NUM_CORES = FLOW_CORES threads (placement, global and detailed routing).
In CI it runs beside some 40 ngspice runs that benches/benchlib.py's pool holds to the machine's
cores, so it first takes FLOW_CORES slots of that pool ("long" class: one long run), all in one
step (it holds none while it waits: taken one after the other, the first was held idle for 595 to
786 s while the second was waited for, in the CI run of 590ff5f, 2026-12-22), and holds them
until its reports are read: the flow never oversubscribes the machine. Measured on this 8-core
machine on 2026-12-20, with other runs on it (the flow bench under signoff sim, and make flow;
the same figures every time): NUM_CORES = 4 took 567 s wall and 23.5 CPU-minutes (the router
used 2.75 of its 4 threads), NUM_CORES = 2 took 806 s and 23.0 CPU-minutes in one run, 647 s and
18.7 in another (1.9 of 2). Two slots give the pool back some 10 slot-minutes that four would
hold idle, and 11 to 14 minutes stay far inside the CI's longest chain (the loop bench's, some
45 minutes a corner), so FLOW_CORES is 2.

Hang guard: the flow's steps and report sessions are stopped (with every process they started),
and the bench fails saying so, once the flow has held its pool slots for FLOW_GUARD_MIN minutes,
counted from the moment it holds them: its wait for the slots is not counted, so a busy pool
makes it wait and never fails it (signoff's own time-out, the bench's `minutes`, is the CI's
limit, which waiting can't reach first). A guard, not a limit: nothing in the flow is sized by
seconds; 60 minutes is some four times the flow's 11 to 14 minutes measured above.
"""

import contextlib
import os
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "meas"))
sys.path.insert(0, str(ROOT / "benches"))
import flow_reports as fr  # noqa: E402
from emilc_meas import MeasureError  # noqa: E402
from benchlib import ngspice_slot, slots  # noqa: E402
import reset_check  # noqa: E402

# Threads of the flow and pool slots it takes; EMILC_FLOW_CORES sets another count (measurements).
FLOW_CORES = int(os.environ.get("EMILC_FLOW_CORES", "2"))
DESIGN = "emilc_ctrl"
PLATFORM = "ihp-sg13g2"
LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

# The path groups of flow/constraint.sdc, in the parts whose slacks are printed apart: the logic
# (the three clocks' own groups), the synchronisers' stage-to-stage bound of 1.0 ns (sync_pairs),
# the Gray buses' bound under one ring/32 period (gray_bus, setup alone: its hold is a false
# path), and the synchronised resets' recovery and removal (asynchronous). A group that no part
# names fails the bench.
SETUP_PARTS = {"logic": ("clk", "ckm", "ckr"), "sync": ("sync_pairs",), "gray": ("gray_bus",),
               "reset": ("asynchronous",)}
HOLD_PARTS = {"logic": ("clk", "ckm", "ckr"), "sync": ("sync_pairs",), "reset": ("asynchronous",)}
# the ring/32 clocks, whose period (the looser of the two) is printed as ring_period_ns
RING_CLOCKS = ("ckm", "ckr")


def part_figure(side, part, corner):
    """The printed name of a part's slack: setup_slack_PART_CORNER_ns or hold_slack_..., and for
    the resets' group recovery_slack_CORNER_ns and removal_slack_CORNER_ns."""
    if part == "reset":
        return f"{'recovery' if side == 'setup' else 'removal'}_slack_{corner}_ns"
    return f"{side}_slack_{part}_{corner}_ns"


# the hang guard (see above): minutes in the pool slots, from the moment the flow holds them
FLOW_GUARD_MIN = 60.0


class FlowError(Exception):
    """A step of the flow or of its reports could not run."""


class Guard:
    """The flow's hang guard: `minutes` from its making (made once the slots are held)."""

    def __init__(self, minutes):
        self.minutes = minutes
        self.deadline = time.monotonic() + 60.0 * minutes

    def left_s(self):
        return max(0.0, self.deadline - time.monotonic())


def _descendants(pid):
    """The processes below pid (children, their children, ...), read from /proc."""
    children = {}
    for stat in Path("/proc").glob("[0-9]*/stat"):
        try:
            text = stat.read_text()
        except OSError:
            continue
        fields = text[text.rfind(")") + 2:].split()
        children.setdefault(int(fields[1]), []).append(int(stat.parent.name))
    found, todo = [], [pid]
    while todo:
        for child in children.get(todo.pop(), []):
            found.append(child)
            todo.append(child)
    return found


def stop_tree(process):
    """Kills a process and every process below it (SIGKILL), then reaps it."""
    for pid in reversed(_descendants(process.pid)):
        with contextlib.suppress(OSError):
            os.kill(pid, signal.SIGKILL)
    with contextlib.suppress(OSError):
        process.kill()
    process.wait()


def run(command, log, env, cwd, guard=None):
    """Runs a command, its output into log; returns the output. FlowError on a non-zero exit, and
    when the guard (a Guard) runs out first: then the command and all it started are stopped."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=cwd, stdout=out, stderr=subprocess.STDOUT,
                                   stdin=subprocess.DEVNULL, env=env, text=True)
        try:
            code = process.wait(None if guard is None else guard.left_s())
        except subprocess.TimeoutExpired:
            stop_tree(process)
            raise FlowError(f"{' '.join(map(str, command))} stopped by the flow's hang guard after "
                            f"{guard.minutes:g} minutes in its pool slots (its wait for them not counted; "
                            f"log {log})") from None
        except BaseException:
            stop_tree(process)
            raise
    text = Path(log).read_text()
    if code != 0:
        tail = "\n".join(text.splitlines()[-20:])
        raise FlowError(f"{' '.join(map(str, command))} exited {code} (log {log}):\n{tail}")
    return text


def in_slots(cores, body, minutes=None):
    """body(guard) while holding `cores` slots of the ngspice pool ("long" class), all taken in one
    step (ngspice_slot's count: none is held while the flow waits for the others), the guard (of
    minutes, FLOW_GUARD_MIN by default) made once they are held; returns (seconds waited for the
    slots, what body returned)."""
    start = time.monotonic()
    with ngspice_slot("long", cores):
        waited = time.monotonic() - start
        return waited, body(Guard(FLOW_GUARD_MIN if minutes is None else minutes))


def need_env(name):
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return value


def read_figures(sessions, folder, results, logs, lib_dir):
    """(figures, comments) from the report sessions' output ({corner: text}), the written-back
    constraints in folder, the flow's results and logs: everything that the bench prints."""
    fig = {}
    comments = []
    checks, electrical, derates, periods = {}, {}, {}, {}
    for corner in ("slow", "fast"):
        text = sessions[corner]
        source = f"report_{corner}.log"
        setup_lines = fr.section(text, "setup", source)
        hold_lines = fr.section(text, "hold", source)
        fig[f"setup_slack_{corner}_ns"] = fr.worst_slack(setup_lines, "max", source)
        fig[f"hold_slack_{corner}_ns"] = fr.worst_slack(hold_lines, "min", source)
        setup_groups = fr.group_slacks(setup_lines, "max", source)
        hold_groups = fr.group_slacks(hold_lines, "min", source)
        for part, slack in fr.slack_by_part(setup_groups, SETUP_PARTS, source).items():
            fig[part_figure("setup", part, corner)] = slack
        for part, slack in fr.slack_by_part(hold_groups, HOLD_PARTS, source).items():
            fig[part_figure("hold", part, corner)] = slack
        comments.append(f"{corner}: setup slack per path group: " +
                        ", ".join(f"{group} {slack:.4f}" for group, slack in setup_groups.items()) + " ns")
        comments.append(f"{corner}: hold slack per path group: " +
                        ", ".join(f"{group} {slack:.4f}" for group, slack in hold_groups.items()) + " ns")
        recovery = fr.async_check(fr.section(text, "recovery", source), "recovery", source)
        removal = fr.async_check(fr.section(text, "removal", source), "removal", source)
        comments.append(f"{corner}: worst recovery slack {recovery:.4f} ns, worst removal slack {removal:.4f} ns "
                        "(synchronised resets, the asynchronous group, included in the setup and hold figures)")
        checks[corner] = fr.check_setup_counts(fr.section(text, "check_setup", source), source)
        electrical[corner] = fr.electrical_counts(fr.section(text, "electrical", source), source)
        kinds = [f"{count} {kind}" for kind, count in checks[corner].items()
                 if kind not in ("unconstrained_endpoints", "other")]
        comments.append(f"{corner}: check_setup: {checks[corner]['unconstrained_endpoints']} unconstrained end points, "
                        f"{checks[corner]['other']} other warnings" + (f" ({', '.join(kinds)})" if kinds else "") +
                        f"; electrical: {electrical[corner]['max_slew']} slew, {electrical[corner]['max_capacitance']} "
                        f"capacitance, {electrical[corner]['max_fanout']} fanout violators (see {source})")
        sdc_text = (folder / f"report_{corner}.sdc").read_text()
        derates[corner] = fr.derates(sdc_text, f"report_{corner}.sdc")
        periods[corner] = fr.clock_periods(sdc_text, f"report_{corner}.sdc")
    if derates["slow"] != derates["fast"]:
        raise MeasureError(f"derates {derates['fast']} % at fast, {derates['slow']} % at slow")
    if periods["slow"] != periods["fast"]:
        raise MeasureError(f"clock periods {periods['fast']} ns at fast, {periods['slow']} ns at slow")
    # the ring clocks' period as the timer held it, the looser of ckm and ckr: the goal
    # ring_clock_period_margin_ns of signoff/emilc.toml bounds it by the tune bench's fastest ring
    fig["ring_period_ns"] = fr.loosest_period(periods["slow"], RING_CLOCKS, "report_slow.sdc")
    comments.append("clock periods as the timer held them (write_sdc, both corners): " +
                    ", ".join(f"{clock} {period:g} ns" for clock, period in sorted(periods["slow"].items())))
    fig["derate_data_pct"] = derates["slow"]["data"]
    fig["derate_clock_pct"] = derates["slow"]["clock"]
    fig["derate_pct"] = min(derates["slow"].values())
    check_most = fr.most({corner: {k: checks[corner][k] for k in ("unconstrained_endpoints", "other")}
                          for corner in checks}, "check_setup")
    fig["unconstrained_endpoints"] = check_most["unconstrained_endpoints"]
    fig["timing_check_warnings"] = check_most["other"]
    electrical_most = fr.most(electrical, "electrical")
    fig["slew_violations"] = electrical_most["max_slew"]
    fig["cap_violations"] = electrical_most["max_capacitance"]
    fig["fanout_violations"] = electrical_most["max_fanout"]
    metrics = logs / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"the flow left no {metrics}")
    fig["route_violations"] = fr.route_violations(metrics.read_text(), str(metrics))
    fig["antenna_violations"] = fr.antenna_violations(fr.section(sessions["slow"], "antenna", "report_slow.log"),
                                                      "report_slow.log")
    typ = sessions["typ"]
    fig["cells"] = fr.cell_count(fr.section(typ, "cells", "report_typ.log"), "report_typ.log")
    fig["area_um2"] = fr.design_area(fr.section(typ, "area", "report_typ.log"), "report_typ.log")
    fig["power_mw"] = fr.total_power_mw(fr.section(typ, "power", "report_typ.log"), "report_typ.log")
    # every flop of the flow's synthesised netlist has its reset (meas/reset_check.py)
    netlist = results / "1_2_yosys.v"
    if not netlist.is_file():
        raise FlowError(f"the flow left no {netlist}")
    resets = reset_check.reset_report(netlist.read_text(), (lib_dir / LIBS["typ"]).read_text(),
                                      netlist_source=str(netlist), liberty_source=LIBS["typ"])
    fig["non_reset_flops"] = len(resets["non_reset"])
    comments.append(f"reset check of {netlist.name}: {resets['flops']} flops, {len(resets['non_reset'])} without "
                    f"their reset, {len(resets['excepted'])} excepted (meas/reset_check.py's EXCEPTIONS)")
    for name, q_net, reason in resets["non_reset"][:20]:
        comments.append(f"non-reset flop {name} (Q {q_net}): {reason}")
    for name, reason in resets["excepted"]:
        comments.append(f"excepted flop {name}: {reason}")
    return fig, comments


def main():
    flow_home = Path(need_env("FLOW_HOME"))
    pdk_root = Path(need_env("PDK_ROOT"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {flow_home}")
    for tool in ("openroad", "yosys", "make"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work = folder / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    lib_dir = pdk_root / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"
    for lib in LIBS.values():
        if not (lib_dir / lib).is_file():
            raise FlowError(f"no Liberty {lib_dir / lib}")

    cores = min(FLOW_CORES, slots())
    env = dict(os.environ)
    # Yosys's abc hangs where TMPDIR is long: a short one.
    env.update({"TMPDIR": "/tmp", "NUM_CORES": str(cores), "EMILC_ROOT": str(ROOT)})
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    start = time.time()
    timing = {}

    def flow_and_reports(guard):
        begun = time.time()
        run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
             f"WORK_HOME={work}", "finish"], folder / "orfs.log", env, work, guard)
        timing["flow_s"] = time.time() - begun
        for name in ("6_final.odb", "6_final.spef"):
            if not (results / name).is_file():
                raise FlowError(f"the flow left no {results / name}")
        sessions = {}
        for corner, lib in LIBS.items():
            session_env = dict(env)
            session_env.update({
                "EMILC_CORNER": corner,
                "EMILC_LIB": str(lib_dir / lib),
                "EMILC_RESULTS": str(results),
                "EMILC_SDC": str(ROOT / "flow" / "constraint.sdc"),
                "EMILC_SDC_OUT": str(folder / f"report_{corner}.sdc"),
            })
            sessions[corner] = run(["openroad", "-no_init", "-no_splash", "-exit", str(ROOT / "flow" / "report.tcl")],
                                   folder / f"report_{corner}.log", session_env, folder, guard)
        return sessions

    waited, sessions = in_slots(cores, flow_and_reports)
    flow_s = timing["flow_s"]
    wall_s = time.time() - start

    fig, comments = read_figures(sessions, folder, results, logs, lib_dir)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print("* flow: ORFS on ihp-sg13g2 (sg13g2_stdcell), routed layout with the flow's RC extraction; "
          "slacks from openroad sessions on 6_final.odb, each corner's Liberty alone, derate as read back")
    for line in comments:
        print(f"* {line}")
    print(f"* power at typical (1.20 V, 25 C): clk 100 MHz, ckm and ckr at the SDC's {fig['ring_period_ns']:g} ns, "
          "inputs' activity 0.1")
    for name in ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns"):
        print(f"{name} = {fig[name]:.4f}")
    for corner in ("slow", "fast"):
        for side, parts in (("setup", SETUP_PARTS), ("hold", HOLD_PARTS)):
            for part in parts:
                name = part_figure(side, part, corner)
                print(f"{name} = {fig[name]:.4f}")
    for name in ("route_violations", "antenna_violations", "unconstrained_endpoints", "timing_check_warnings",
                 "slew_violations", "cap_violations", "fanout_violations", "non_reset_flops"):
        print(f"{name} = {fig[name]}")
    print(f"ring_period_ns = {fig['ring_period_ns']:.4f}")
    print(f"derate_pct = {fig['derate_pct']:g}")
    print(f"derate_data_pct = {fig['derate_data_pct']:g}")
    print(f"derate_clock_pct = {fig['derate_clock_pct']:g}")
    print(f"cells = {fig['cells']}")
    print(f"area_um2 = {fig['area_um2']:g}")
    print(f"power_mw = {fig['power_mw']:.4f}")
    print(f"* flow: {cores} pool slots and NUM_CORES = {cores}; waited {waited:.0f} s for the slots, "
          f"flow {flow_s:.0f} s, wall {wall_s:.0f} s in all, CPU {(used.ru_utime + used.ru_stime) / 60:.1f} minutes "
          f"(work folder {work})")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, MeasureError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
