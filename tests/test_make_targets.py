# ============================================================================
# test_make_targets.py: README targets build their prerequisites
# ============================================================================
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# What each step writes when make runs it from nothing
COSIM  = "ngspice vlnggen"
LAYOUT = "layout/ramp_integrator.py"
PYTHON = "pip install"
ICARUS = "iverilog"

# The builds that each README target needs on a fresh clone
NEEDS = {
    "typ":        [COSIM, LAYOUT, PYTHON],
    "test":       [COSIM, LAYOUT, PYTHON, ICARUS],
    "calib":      [COSIM, LAYOUT, PYTHON],
    "powerup":    [COSIM, LAYOUT, PYTHON],
    "crossings":  [COSIM, LAYOUT, PYTHON],
    "tables":     [PYTHON],
    "size":       [PYTHON],
    "cosim":      [COSIM],
    "layout":     [LAYOUT, PYTHON],
    "drc":        [LAYOUT],
    "lvs":        [LAYOUT],
    "pex":        [LAYOUT],
    "layout_png": [LAYOUT],
    "model":      [ICARUS],
    "flow":       [PYTHON],
    "datasheet":  [PYTHON],
}


def readme_targets():
    text = (ROOT / "README.md").read_text()
    return sorted(set(re.findall(r"\bmake ([a-z_]+)", text)))


@pytest.fixture(scope="module")
def fresh_tree(tmp_path_factory):
    """The tracked and untracked files of the work tree, without build/."""
    listed = subprocess.run(["git", "ls-files", "-co", "--exclude-standard"], cwd=ROOT,
                            capture_output=True, text=True, check=True).stdout.split()
    tree = tmp_path_factory.mktemp("clone")
    for name in listed:
        source = ROOT / name
        if source.is_file():
            (tree / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, tree / name)
    assert not (tree / "build").exists()
    return tree


def dry_run(tree, target):
    result = subprocess.run(["make", "-n", target], cwd=tree, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, f"make -n {target} failed:\n{result.stderr}"
    return result.stdout


def test_readme_names_only_known_targets():
    targets = readme_targets()
    assert "typ" in targets and "test" in targets
    unknown = [target for target in targets if target not in NEEDS]
    assert not unknown, f"README targets with no prerequisites listed here: {unknown}"


@pytest.mark.parametrize("target", sorted(NEEDS))
def test_target_builds_its_prerequisites(fresh_tree, target):
    commands = dry_run(fresh_tree, target)
    missing = [step for step in NEEDS[target] if step not in commands]
    assert not missing, f"make {target} on a fresh clone skips: {missing}"


def test_dry_run_sees_a_missing_prerequisite(fresh_tree, tmp_path):
    broken = tmp_path / "broken"
    shutil.copytree(fresh_tree, broken)
    makefile = broken / "Makefile"
    makefile.write_text(makefile.read_text().replace("typ: $(BENCH_INPUTS)", "typ:"))
    commands = dry_run(broken, "typ")
    assert COSIM not in commands and LAYOUT not in commands
