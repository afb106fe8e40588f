"""Kit files and plain ngspice runs for the tests"""

import os
import subprocess

import pytest

from isobit import kits


def kit_file(relative):
    path = kits.pdk_root() / relative
    assert path.is_file(), f"{path} is missing"
    return path


def run_ngspice(folder, deck, kit):
    # Give the run its own start-up file and HOME, so no other .spiceinit is read
    (folder / ".spiceinit").write_text("\n".join(kit.spiceinit()) + "\n")
    (folder / "run.sp").write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=dict(os.environ, HOME=str(folder)),
                              capture_output=True, text=True, timeout=300)
    except FileNotFoundError:
        pytest.fail("ngspice is not installed")
    except subprocess.TimeoutExpired:
        pytest.fail("ngspice did not finish in 300 s")
    output = done.stdout + done.stderr
    assert done.returncode == 0, f"ngspice ended with {done.returncode}:\n{output}"
    assert "error" not in output.lower(), f"ngspice reported an error:\n{output}"
    return output
