"""Every Makefile target that runs a bench makes what the bench needs first: on a clean copy of
the tree (the tracked files alone, no build/), `make -n TARGET` must list the Python packages'
install (make setup) and the drawn blocks' GDS and extractions (make layout: both layout scripts,
signoff extract and the merge of parallel fingers into build/extracted/NAME.merged.spice, which
signoff/emilc.toml's [[cell]] entries name) before the bench's own command. A new user's
`make loop` on a fresh clone once stopped within seconds with every row "not measured: there is
no file build/extracted/ring.merged.spice". make -n runs no simulation; the recursive $(MAKE)
lines that it does run (make model) run with -n too."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# target: a piece of the line that starts the target's bench (after which nothing may be built)
BENCH_LINES = {
    "loop": "sim signoff/emilc.toml loop",
    "tune": "sim build/tune/emilc_tune.toml tune",
    "loops": "benches/loops.py",
    "mismatch": "--samples",
    "model-cases": "sim signoff/emilc.toml model",
    "model-carries": "sim signoff/emilc.toml model",
}

# the steps that must come first, each a piece of its line in make -n's output
NEEDS = ["pip install", "layout/injector.py", "layout/ring.py", "signoff extract signoff/$cell.toml",
         "build/extracted/$cell.merged.spice"]


@pytest.fixture(scope="module")
def clean_tree(tmp_path_factory):
    """A copy of the tracked files (as they stand in the working tree) without build/."""
    files = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True, capture_output=True).stdout
    copy = tmp_path_factory.mktemp("clean_tree")
    for name in files.decode().split("\0"):
        if not name or not (ROOT / name).is_file():
            continue
        (copy / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / name, copy / name)
    assert not (copy / "build").exists()
    return copy


def dry_run(tree, target):
    result = subprocess.run(["make", "-n", "--no-print-directory", target], cwd=tree, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, f"make -n {target} failed:\n{result.stderr}"
    return result.stdout.splitlines()


def first(lines, piece, target):
    for index, line in enumerate(lines):
        if piece in line:
            return index
    raise AssertionError(f"make -n {target}: no line with {piece!r}:\n" + "\n".join(lines))


@pytest.mark.parametrize("target", sorted(BENCH_LINES))
def test_layout_and_setup_come_before_the_bench(clean_tree, target):
    lines = dry_run(clean_tree, target)
    bench = first(lines, BENCH_LINES[target], target)
    for need in NEEDS:
        assert first(lines, need, target) < bench, f"make -n {target}: {need!r} comes after the bench's line"


def test_the_check_finds_a_missing_need(clean_tree, tmp_path):
    """The check itself: a Makefile whose loop target lost its layout prerequisite fails it."""
    makefile = (clean_tree / "Makefile").read_text()
    assert "loop: $(BENCH_NEEDS)" in makefile
    broken = tmp_path / "tree"
    shutil.copytree(clean_tree, broken)
    (broken / "Makefile").write_text(makefile.replace("loop: $(BENCH_NEEDS)", "loop: setup"))
    lines = dry_run(broken, "loop")
    with pytest.raises(AssertionError, match="no line with 'layout/ring.py'"):
        first(lines, "layout/ring.py", "loop")
