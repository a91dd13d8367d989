import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "ring_vco.toml"
FAULTS = tomllib.loads(CONFIG.read_text()).get("fault", [])
NAMES = ("tail_w_halved_tuning", "tail_w_halved_current", "replica_feedback_open", "quad_cap_doubled")


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    if shutil.which("git") is None or shutil.which("patch") is None:
        pytest.fail("git and patch are needed to try the fault patches")
    folder = tmp_path_factory.mktemp("fresh") / "clone"
    done = subprocess.run(["git", "clone", "-q", str(ROOT), str(folder)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    return folder


def test_the_configuration_lists_the_four_faults_of_the_architecture():
    assert sorted(entry["name"] for entry in FAULTS) == sorted(NAMES)


@pytest.mark.parametrize("entry", FAULTS, ids=[entry["name"] for entry in FAULTS])
def test_each_patch_says_it_is_a_deliberate_test_bug(entry):
    head = (ROOT / entry["patch"]).read_text().splitlines()[:10]
    assert any("deliberate test bug" in line.lower() for line in head)


@pytest.mark.parametrize("entry", FAULTS, ids=[entry["name"] for entry in FAULTS])
def test_each_patch_applies_cleanly_to_a_fresh_clone(entry, fresh):
    done = subprocess.run(["patch", "--dry-run", "-p1", "--batch", "--forward", "-i", str(ROOT / entry["patch"])],
                          cwd=fresh, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "FAILED" not in done.stdout and "fuzz" not in done.stdout.lower()


def test_a_patch_that_does_not_fit_is_refused(fresh, tmp_path):
    wrong = tmp_path / "wrong.patch"
    wrong.write_text("deliberate test bug: context that no file holds\n"
                     "--- a/README.md\n+++ b/README.md\n@@ -1,1 +1,1 @@\n-no such line\n+another\n")
    done = subprocess.run(["patch", "--dry-run", "-p1", "--batch", "--forward", "-i", str(wrong)], cwd=fresh,
                          capture_output=True, text=True)
    assert done.returncode != 0
