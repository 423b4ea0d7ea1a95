"""Planted faults as patches (udamp.patches): each is marked as a deliberate test bug, changes only
a copy, and is refused when it is not one or does not apply exactly."""
import pytest

from udamp import patches
from udamp.spec import REPO

ALL = sorted(patches.FAULTS_DIR.glob("*.patch"))


def test_the_fault_patches_are_the_ones_udamp_faults_plants():
    from udamp import faults
    assert {p.stem for p in ALL} == {f.patch for f in faults.FAULTS if f.patch}


@pytest.mark.parametrize("patch", ALL, ids=lambda p: p.stem)
def test_each_patch_says_first_that_it_is_a_test_bug_and_changes_only_its_copy(patch, tmp_path):
    assert patch.read_text().splitlines()[0].startswith("deliberate test bug: ")
    before = {rel: (REPO / rel).read_bytes() for rel in patches.targets(patch)}
    changed = patches.apply(patch, tmp_path / "copy")
    assert [p.relative_to(tmp_path / "copy").as_posix() for p in changed] == list(before)
    for rel, text in before.items():
        assert (REPO / rel).read_bytes() == text, f"{rel} of the product changed"
        assert (tmp_path / "copy" / rel).read_bytes() != text, f"{rel}: the copy was not changed"


def _variant(tmp_path, name, text):
    path = tmp_path / f"{name}.patch"
    path.write_text(text)
    return path


def test_a_patch_without_its_head_line_is_refused(tmp_path):
    text = patches.path_of("va_p2_moved").read_text().split("\n", 1)[1]
    with pytest.raises(patches.PatchError, match="first line must say"):
        patches.apply(_variant(tmp_path, "x", text), tmp_path / "copy")


def test_a_patch_that_names_no_file_or_reaches_outside_is_refused(tmp_path):
    head = "deliberate test bug: none\n"
    with pytest.raises(patches.PatchError, match="names no file"):
        patches.targets(_variant(tmp_path, "a", head + "nothing here\n"))
    outside = head + "--- a/../etc/passwd\n+++ b/../etc/passwd\n@@ -1 +1 @@\n-x\n+y\n"
    with pytest.raises(patches.PatchError, match="outside the repository"):
        patches.targets(_variant(tmp_path, "b", outside))
    with pytest.raises(patches.PatchError, match="no fault patch"):
        patches.targets(tmp_path / "missing.patch")


def test_a_patch_whose_context_no_longer_matches_is_refused(tmp_path):
    text = patches.path_of("va_p2_moved").read_text().replace("        gm = a0 / r1;", "        gm = a0 * r1;")
    with pytest.raises(patches.PatchError, match="does not apply exactly"):
        patches.apply(_variant(tmp_path, "x", text), tmp_path / "copy")


def test_a_patch_for_a_file_the_repository_lacks_is_refused(tmp_path):
    text = patches.path_of("va_p2_moved").read_text().replace("cells/udamp_ota.va", "cells/none.va")
    with pytest.raises(patches.PatchError, match="not in the repository"):
        patches.apply(_variant(tmp_path, "x", text), tmp_path / "copy")
