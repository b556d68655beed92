import subprocess
import sys

import pytest

from isobleed import ROOT

SCRIPT = ROOT / "tests" / "faults" / "make_patches.py"
sys.path.insert(0, str(SCRIPT.parent))

from make_patches import PatchError, patch_text  # noqa: E402


def test_committed_patches_are_the_written_ones():
    result = subprocess.run([sys.executable, str(SCRIPT), "--check"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


@pytest.mark.parametrize("source, old", [("nothing here\n", "missing"), ("same\nsame\n", "same")])
def test_a_change_not_found_exactly_once_fails(source, old):
    with pytest.raises(PatchError, match="not once"):
        patch_text(source, "header\n", [(old, "new")])


def test_a_patch_starts_with_its_header():
    text = patch_text("old line\n", "Deliberate test bug\n", [("old line", "new line")])
    assert text.startswith("Deliberate test bug\n\n--- a/isobleed/domino.py\n+++ b/isobleed/domino.py\n")
    assert "-old line\n+new line\n" in text
