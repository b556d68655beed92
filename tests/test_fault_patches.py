import subprocess
import sys

from isobleed import ROOT

SCRIPT = ROOT / "tests" / "faults" / "make_patches.py"
sys.path.insert(0, str(SCRIPT.parent))

from make_patches import PatchError, patch_text  # noqa: E402


def test_committed_patches_are_the_written_ones():
    result = subprocess.run([sys.executable, str(SCRIPT), "--check"], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr


def test_a_change_missing_from_the_source_fails():
    try:
        patch_text("nothing here\n", "header\n", [("missing", "new")])
    except PatchError as err:
        assert "not once" in str(err)
    else:
        raise AssertionError("a patch was written for text the source lacks")


def test_a_change_found_twice_fails():
    try:
        patch_text("same\nsame\n", "header\n", [("same", "new")])
    except PatchError as err:
        assert "not once" in str(err)
    else:
        raise AssertionError("a patch was written for text found twice")


def test_a_patch_starts_with_its_header():
    text = patch_text("old line\n", "Deliberate test bug\n", [("old line", "new line")])
    assert text.startswith("Deliberate test bug\n\n--- a/isobleed/domino.py\n+++ b/isobleed/domino.py\n")
    assert "-old line\n+new line\n" in text
