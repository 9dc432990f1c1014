"""The Makefile's main job on a clean tree: `make -n lane` (commands printed, none run) in a copy
of the tracked files with no build/ must reach the drawn pair's layout build (review H15: `make
lane` once stopped on a fresh clone for want of build/layout/slicer_pair.gds)."""

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def tracked_copy(dst):
    """The tracked files as they stand in the working tree, copied under dst (no build/)."""
    try:
        out = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True, capture_output=True).stdout
    except (OSError, subprocess.CalledProcessError) as exc:
        pytest.fail(f"git ls-files failed in {ROOT}: {exc}")
    names = [n for n in out.decode().split("\0") if n]
    assert names, "git ls-files listed no file"
    for n in names:
        src = ROOT / n
        if not src.is_file():           # deleted in the working tree, not yet committed
            continue
        (dst / n).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(src, dst / n)
    assert not (dst / "build").exists()
    return dst


def make_n(tree, target):
    r = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True, timeout=120)
    assert r.returncode == 0, f"make -n {target} failed:\n{r.stdout}\n{r.stderr}"
    return r.stdout.replace("\\\n", " ")      # a command continued over lines is one line


def test_lane_builds_the_layout_on_a_clean_tree(tmp_path):
    tree = tracked_copy(tmp_path / "tree")
    out = make_n(tree, "lane")
    # the layout's recipe: Magic on the pair's script, writing the GDS the lane's config names
    magic = [ln for ln in out.splitlines() if "magic" in ln and "slicer_pair.tcl" in ln]
    assert magic, "make -n lane runs no Magic build of slicer_pair.tcl:\n" + out
    assert "slicer_pair.gds" in magic[0]
    # and before the lane itself
    lines = out.splitlines()
    lane_at = [i for i, ln in enumerate(lines) if "signoff sim signoff/nattap.toml lane" in ln]
    assert lane_at, "make -n lane does not run bench lane:\n" + out
    assert lines.index(magic[0]) < lane_at[0]


def test_the_lane_config_names_the_layout_the_makefile_builds():
    cfg = (ROOT / "signoff/nattap.toml").read_text()
    assert 'layout = "build/layout/slicer_pair.gds"' in cfg
    mk = (ROOT / "layout/Makefile").read_text()
    assert "GDS     := $(OUT)/slicer_pair.gds" in mk and "OUT     := $(ROOT)/build/layout" in mk
