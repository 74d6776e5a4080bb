# ----------------------------------------------------------------------
# test_faults.py    planted faults apply to the tree as committed
# ----------------------------------------------------------------------

import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))

sys.path.insert(0, str(ROOT / "tests" / "faults"))
import pair_fingers  # noqa: E402


@pytest.mark.parametrize("patch", FAULTS, ids=[path.stem for path in FAULTS])
def test_every_fault_applies_and_says_it_is_a_test_bug(patch):
    assert patch.read_text().startswith("Deliberate test bug")
    result = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(patch)], cwd=ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_pair_fingers_patch_is_written_from_the_committed_schematic():
    schematic = (ROOT / pair_fingers.SCHEMATIC).read_text()
    assert pair_fingers.PATCH.read_text() == pair_fingers.patch_text(schematic), \
        "run python tests/faults/pair_fingers.py and commit the patch"


def test_pair_fingers_keeps_four_units_a_side_and_nothing_else_changes():
    lines = (ROOT / pair_fingers.SCHEMATIC).read_text().splitlines()
    kept = pair_fingers.faulted(lines)

    def names(text):
        return re.findall(r"^C \{sky130_fd_pr/\S+\} .*\{name=(\w+) ", "\n".join(text), re.MULTILINE)

    before, after = names(lines), names(kept)
    assert [name for name in after if re.match(r"M[12]_", name)] == \
        [f"M{side}_{index}" for side in (1, 2) for index in range(4)]
    assert [name for name in before if not re.match(r"M[12]_", name)] == \
        [name for name in after if not re.match(r"M[12]_", name)]
    # each dropped instance takes its four pin labels with it
    assert len(lines) - len(kept) == 24 * 5
