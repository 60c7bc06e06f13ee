# ============================================================================
# test_make.py  make targets build what a simulation needs
# ============================================================================
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
FIRST_COMMAND = ["setup", "modulator", "VIN=0.25"]


def clean_tree(folder):
    """A copy of the committed files, with no build folder."""
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=ROOT, check=True,
                            capture_output=True).stdout.decode().split("\0")
    for name in filter(None, listed):
        source = ROOT / name
        if source.is_file():
            target = folder / name
            target.parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target)
    return folder


def planned(folder, *goals):
    """The commands that make would run, in order."""
    result = subprocess.run(["make", "-n", *goals], cwd=folder, capture_output=True,
                            text=True)
    assert result.returncode == 0, result.stderr
    return result.stdout.splitlines()


def first_line(commands, word):
    for index, line in enumerate(commands):
        if word in line:
            return index
    pytest.fail(f"make plans no command with '{word}':\n" + "\n".join(commands))


def test_first_command_draws_and_extracts_before_it_simulates(tmp_path):
    commands = planned(clean_tree(tmp_path), *FIRST_COMMAND)
    draw = first_line(commands, "layout/ota1.py build/gds/ota1.gds")
    extract = first_line(commands, "signoff extract")
    merge = first_line(commands, "layout/merge.py")
    restart = first_line(commands, "psp103_restart.osdi")
    simulate = first_line(commands, "signoff sim")
    assert draw < extract < merge < simulate
    assert restart < simulate


@pytest.mark.parametrize("goal", ["sim", "signoff", "crossings"])
def test_every_simulating_target_extracts_first(tmp_path, goal):
    commands = planned(clean_tree(tmp_path), goal)
    merge = first_line(commands, "layout/merge.py")
    simulate = next((index for index, line in enumerate(commands)
                     if "signoff sim" in line or "signoff run" in line), None)
    assert simulate is not None, "make plans no simulation"
    assert merge < simulate
