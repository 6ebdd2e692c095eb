#!/usr/bin/env python3
"""The list of every flop of emilc_ctrl, for the reset test's check of internal state.

Reads the RTL of the file list (rtl/emilc_ctrl.f), takes in each module the variables that its
always_ff blocks assign (each `name <=` at the start of a statement: with one clock and an
asynchronous reset per block, these are the module's flops), walks the instance tree from
emilc_ctrl, and writes an include file for tests/rtl/reset_tb.sv: NFlops, and a task
check_flops() that sets unk_flop[i] when flop i (its hierarchical name under `dut`) holds an
unknown bit, and a function flop_name(i).

Refuses (exit status 2, no output file) when a module's always_ff blocks assign nothing that it
reads, when a variable named as a flop (`_q`, `_q1`, `_q2`, ...) is
declared in a module but not assigned in its always_ff blocks (a flop that this parser would
miss), when an instance names a module that is not in the list, or when it finds no flop.

Usage: reset_flops.py FILELIST OUT.svh   (paths relative to the project root or absolute)
"""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
TOP = "emilc_ctrl"

_MODULE = re.compile(r"^\s*module\s+(\w+)", re.M)
_INSTANCE = re.compile(r"^\s*(emilc_\w+)\s*(?:#\s*\((?:[^()]|\([^()]*\))*\))?\s*(u_\w+)\s*\(", re.M)
_TARGET = re.compile(r"(?:^|;|\bbegin\b|\belse\b)\s*(\w+)\s*(?:\[[^\]]*\]\s*)*<=", re.M)


class FlopListError(Exception):
    """The RTL could not be read into a complete list of flops."""


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def always_ff_blocks(text):
    """The text of each always_ff block: from its keyword to the next module item (another
    always block, an assign, an instance or endmodule), so that a block with or without
    begin/end is whole."""
    items = re.compile(r"\b(?:always_ff|always_comb|always_latch|always|assign|endmodule)\b|^\s*emilc_\w+\b", re.M)
    blocks = []
    for match in re.finditer(r"\balways_ff\b", text):
        following = items.search(text, match.end())
        blocks.append(text[match.start():following.start() if following else len(text)])
    return blocks


def read_modules(files):
    """{module: (sorted flops, [(instance, module)])} from the RTL files."""
    modules = {}
    for path in files:
        text = strip_comments(Path(path).read_text())
        names = _MODULE.findall(text)
        if not names and re.search(r"^\s*package\b", text, re.M):
            continue  # a package: no flops
        if len(names) != 1:
            raise FlopListError(f"{path}: {len(names)} modules, expected one a file")
        name = names[0]
        flops = set()
        blocks = always_ff_blocks(text)
        for block in blocks:
            flops.update(_TARGET.findall(block))
        if blocks and not flops:
            raise FlopListError(f"{name}: always_ff blocks that assign nothing this parser reads")
        declared = set()
        for decl in re.finditer(r"\blogic\b[^;]*;", text):
            declared.update(re.findall(r"\b(\w+_q\d*)\b", decl.group(0)))
        missed = sorted(declared - flops)
        if missed:
            raise FlopListError(f"{name}: declared as flops but not assigned in an always_ff: {', '.join(missed)}")
        instances = [(inst, mod) for mod, inst in _INSTANCE.findall(text)]
        modules[name] = (sorted(flops), instances)
    return modules


def flop_paths(modules, module=TOP, prefix="dut"):
    if module not in modules:
        raise FlopListError(f"instance of {module}, which is not in the file list")
    flops, instances = modules[module]
    paths = [f"{prefix}.{flop}" for flop in flops]
    for inst, mod in instances:
        paths += flop_paths(modules, mod, f"{prefix}.{inst}")
    return paths


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1], file=sys.stderr)
        return 2
    filelist = Path(argv[1])
    if not filelist.is_absolute():
        filelist = ROOT / filelist
    files = [ROOT / line.strip() for line in filelist.read_text().splitlines()
             if line.strip() and not line.strip().startswith("#")]
    try:
        modules = read_modules(files)
        paths = flop_paths(modules)
        if not paths:
            raise FlopListError("no flop found")
    except (FlopListError, OSError) as error:
        print(f"reset_flops: {error}", file=sys.stderr)
        return 2
    lines = [
        "// Written by tests/rtl/reset_flops.py from the RTL of rtl/emilc_ctrl.f: every flop of",
        "// emilc_ctrl (each variable that an always_ff block assigns), by hierarchical name.",
        f"  localparam int NFlops = {len(paths)};",
        "  logic [NFlops-1:0] unk_flop = '0;",
        "  task automatic check_flops();",
    ]
    lines += [f"    if ($isunknown({p})) unk_flop[{i}] = 1'b1;" for i, p in enumerate(paths)]
    lines += ["  endtask", "  function automatic string flop_name(input int i);", "    case (i)"]
    lines += [f'      {i}: return "{p}";' for i, p in enumerate(paths)]
    lines += ['      default: return "?";', "    endcase", "  endfunction", ""]
    out = Path(argv[2])
    out.write_text("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
