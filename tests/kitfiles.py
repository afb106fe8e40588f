"""Kit files and plain ngspice runs for the tests"""

import functools
import os
import re
import subprocess

import pytest

from isobit import kits


def kit_file(relative):
    path = kits.pdk_root() / relative
    assert path.is_file(), f"{path} is missing"
    return path


@functools.cache
def library_sections(relative):
    """{section: [files that it includes]} of a model library"""
    sections, current = {}, None
    for line in kit_file(relative).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".lib":
            current = words[1]
            sections[current] = []
        elif words and words[0].lower() == ".endl":
            assert current, f"{relative}: {line.strip()} closes no section"
            current = None
        elif current and len(words) == 2 and words[0].lower() in (".include", ".inc"):
            sections[current].append(words[1].strip("\"'"))
    assert sections, f"no .lib sections read from {relative}"
    assert current is None, f"{relative}: section {current} is not closed"
    return sections


@functools.cache
def subcircuits(relative):
    text = kit_file(relative).read_text(errors="replace")
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.M | re.I)}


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
