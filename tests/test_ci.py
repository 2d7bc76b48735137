# ============================================================================
# test_ci.py : stages of .ci/run side by side
# ============================================================================

import re
import subprocess
from pathlib import Path

import pytest

REPO = Path(__file__).resolve().parent.parent
FUNCTION = r"^{name}\(\) \{{\n.*?^\}}\n"


def functions():
    text = (REPO / ".ci" / "run").read_text()
    found = [re.search(FUNCTION.format(name=name), text, re.M | re.S) for name in ("stage", "side_by_side")]
    assert all(found), ".ci/run has no stage or side_by_side function"
    return "".join(match[0] for match in found)


def run(tmp_path, failing):
    # make stands in for the real one: it names its target and fails on one
    script = "\n".join([
        "set -euo pipefail",
        f'make() {{ echo "made $1"; [[ $1 != "{failing}" ]]; }}',
        functions(),
        "side_by_side char contacts pairs",
        'echo "after the stages"',
    ])
    (tmp_path / "build").mkdir()
    return subprocess.run(["bash", "-c", script], cwd=tmp_path, capture_output=True, text=True)


@pytest.mark.parametrize("failing", ["char", "contacts", "pairs"])
def test_a_failed_stage_fails_the_run(tmp_path, failing):
    done = run(tmp_path, failing)
    assert done.returncode == 1
    assert "after the stages" not in done.stdout
    # every stage still prints its log and its time
    for name in ("char", "contacts", "pairs"):
        assert f"made {name}\nstage {name}: " in done.stdout


def test_stages_print_in_order_when_all_pass(tmp_path):
    done = run(tmp_path, "none")
    assert done.returncode == 0, done.stderr
    printed = [line.split(":")[0] for line in done.stdout.splitlines() if line.startswith("stage ")]
    assert printed == ["stage char", "stage contacts", "stage pairs"]
    assert "stages char contacts pairs side by side: " in done.stdout
    assert done.stdout.rstrip().endswith("after the stages")
