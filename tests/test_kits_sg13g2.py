"""SG13G2 kit module against the kit files"""

import functools
import json
import re
import shutil
import subprocess

import pytest

from isobit import kits
from isobit.kits import sg13g2
from kitfiles import kit_file

RULE_TABLE = "ihp-sg13g2/libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech_mod.json"
MANUAL = "ihp-sg13g2/libs.doc/doc/SG13G2_os_layout_rules.pdf"
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"
CORNER_LIBRARY = f"{MODELS}/cornerMOSlv.lib"
TOLERANCE = 1e-9


# Read the kit files once

@functools.cache
def rule_table():
    table = json.loads(kit_file(RULE_TABLE).read_text()).get("drc_rules")
    assert table, f"no drc_rules in {RULE_TABLE}"
    return table


@functools.cache
def manual_text():
    path = kit_file(MANUAL)
    program = shutil.which("pdftotext")
    if program is None:
        pytest.fail("pdftotext is not installed (Debian package poppler-utils)")
    done = subprocess.run([program, "-layout", str(path), "-"], capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, f"pdftotext ended with {done.returncode}: {done.stderr}"
    assert "Act.a" in done.stdout, f"no rule text read from {MANUAL}"
    return done.stdout


def manual_values(text, rule_id):
    # Take the last word of each line that starts with the rule name, where the manual puts the value
    values = []
    for line in text.splitlines():
        words = line.split()
        if len(words) < 2 or words[0] != rule_id:
            continue
        try:
            values.append(float(words[-1]))
        except ValueError:
            raise ValueError(f"{rule_id}: the manual line ends in {words[-1]!r}, not a value:\n{line}") from None
    return values


# Kit lookup

def test_known_kit_loads():
    print("checking that kit sg13g2 loads")
    assert kits.load("sg13g2") is sg13g2


# Design rules

@pytest.mark.parametrize("rule", sorted(sg13g2.RULES))
def test_rule(rule):
    value, source, rule_id = sg13g2.RULES[rule]
    print(f"checking rule {rule} = {value:g} um as {rule_id} of the {source}")
    if source == "table":
        assert rule_id in rule_table(), f"{rule}: no rule {rule_id} in the drc_rules of {RULE_TABLE}"
        stated = rule_table()[rule_id]
        assert type(stated) in (int, float), f"{rule}: {rule_id} = {stated!r} in the table is no number"
        assert abs(stated - value) < TOLERANCE, f"{rule}: the module says {value:g} um, the table {rule_id} = {stated:g}"
    elif source == "manual":
        try:
            stated = manual_values(manual_text(), rule_id)
        except ValueError as error:
            pytest.fail(str(error))
        assert stated, f"{rule}: no line of rule {rule_id} in the layout rules manual"
        assert any(abs(number - value) < TOLERANCE for number in stated), \
            f"{rule}: the module says {value:g} um, the manual {rule_id} gives {stated}"
    else:
        pytest.fail(f"{rule}: unknown source {source!r}, expected table or manual")


# Manual reader

MANUAL_LINES = """
 Rule             Description                                                       Value
 Mn.c             Min. Metal(n) enclosure of Via(n-1)                               0.005
 Mn.c1            Min. Metal(n) endcap enclosure of Via(n-1) (Note 1)               0.05
 Mn.e             Min. space of Metal(n) lines if, at least one line is wider than  0.24
                  0.39 um and the parallel run is more than 1.0 um
 Mn.x             Min. Metal(n) width of something                                  allowed
     rule Mn.c can be applied.
"""


def test_manual_reader_takes_the_value_column():
    print("reading Mn.c, Mn.c1 and Mn.e from a sample of the manual")
    assert manual_values(MANUAL_LINES, "Mn.c") == [0.005]
    assert manual_values(MANUAL_LINES, "Mn.c1") == [0.05]
    assert manual_values(MANUAL_LINES, "Mn.e") == [0.24]
    assert manual_values(MANUAL_LINES, "Mn.d") == []


def test_manual_reader_refuses_a_line_without_value():
    print("reading a rule line that ends in a word")
    with pytest.raises(ValueError, match="Mn.x"):
        manual_values(MANUAL_LINES, "Mn.x")


# Start-up lines

def test_spiceinit_names_kit_files():
    lines = sg13g2.spiceinit()
    modules = [re.fullmatch(r"\s*osdi\s+'([^']+)'\s*", line) for line in lines if line.split()[:1] == ["osdi"]]
    print(f"checking {len(modules)} OSDI modules and the model sourcepath of .spiceinit")
    assert modules and all(modules), f"garbled OSDI line in {lines}"
    for match in modules:
        assert kits.pdk_root() in kit_file(match[1]).parents
    assert any("sourcepath" in line and str(kit_file(CORNER_LIBRARY).parent) in line for line in lines), \
        f"no sourcepath to {MODELS} in {lines}"
