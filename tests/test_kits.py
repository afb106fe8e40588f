"""Kit module against the kit files"""

import functools
import re

import pytest

from isobit import kits
from isobit.kits import sky130
from kitfiles import kit_file

TECH = "sky130A/libs.tech"
DECKS = {"magic": f"{TECH}/magic/sky130A.tech", "klayout": f"{TECH}/klayout/drc/sky130A_mr.drc",
         "klayout_full": f"{TECH}/klayout/drc/sky130A.lydrc"}
NUMBER = re.compile(r"(?<![\w.])\d+(?:\.\d+)?")
SPECIAL = re.compile(r"SRAM|core|standard cell|SONOS|\bMV\b|varactor|resistor|diode", re.I)


# Read the kit files once

@functools.cache
def magic_rules():
    text = kit_file(DECKS["magic"]).read_text()
    section = re.search(r"^drc\s*$(.*?)^end\s*$", text, re.S | re.M)
    assert section, "the Magic tech file has no drc section"
    joined = re.sub(r"\\\s*\n", " ", section[1])
    return [line.strip() for line in joined.splitlines() if line.strip() and not line.lstrip().startswith("#")]


@functools.cache
def klayout_rules(deck):
    lines = kit_file(DECKS[deck]).read_text().splitlines()
    return [line.strip() for line in lines if line.strip() and not line.lstrip().startswith("#")]


def numbers(line, rule_id):
    return [float(number) for number in NUMBER.findall(line.replace(rule_id, " "))]


def statements(deck, rule_id):
    if deck == "magic":
        return [line for line in magic_rules() if f"({rule_id})" in line]
    if deck in ("klayout", "klayout_full"):
        return [line for line in klayout_rules(deck) if f'output("{rule_id}"' in line]
    if deck == "klayout_cover":
        return [line for line in klayout_rules("klayout_full") if f'output("{rule_id}"' in line]
    pytest.fail(f"unknown deck {deck!r}, expected magic, klayout, klayout_full or klayout_cover")


def plain(lines):
    # Drop the variants for SRAM core, standard cell and special devices, so
    # that a value taken from one of them does not pass for a plain transistor.
    kept = [line for line in lines if not SPECIAL.search((re.findall(r'"([^"]*)"', line) or [""])[-1])]
    return kept or lines


def stated_value(deck, line, value):
    if deck != "magic":
        return value
    # Convert to nm, or to nm2 for Magic's area rules
    return value * (1e6 if line.split()[0] == "area" else 1e3)


# Kit lookup

def test_unknown_kit_names_the_known_kits():
    print("checking that kit nokit is refused")
    with pytest.raises(kits.KitError) as error:
        kits.load("nokit")
    for name in kits.NAMES:
        assert name in str(error.value)


def test_known_kit_loads():
    print("checking that kit sky130 loads")
    assert kits.load("sky130") is sky130


# Design rules

@pytest.mark.parametrize("rule", sorted(sky130.RULES))
def test_rule(rule):
    value, deck, rule_id = sky130.RULES[rule]
    print(f"checking rule {rule} = {value:g} um as {rule_id} of the {deck} deck")
    lines = statements(deck, rule_id)
    assert lines, f"{rule}: no rule {rule_id} in the {deck} deck"

    # A cover rule flags what lies outside the upper layer, so it allows no margin but zero
    if deck == "klayout_cover":
        assert value == 0, f"{rule}: {rule_id} asks only for cover, so its margin is 0, not {value:g}"
        assert any(".not(" in line for line in lines), f"{rule}: {rule_id} is no cover rule:\n" + "\n".join(lines)
        return
    for line in plain(lines):
        wanted = stated_value(deck, line, value)
        if any(abs(number - wanted) < 1e-6 * max(1.0, wanted) for number in numbers(line, rule_id)):
            return
    pytest.fail(f"{rule}: {value:g} um is not on any line of {rule_id} in the {deck} deck:\n" + "\n".join(lines))


def test_spiceinit_keeps_one_thread():
    print("checking the sky130 start-up lines")
    assert sky130.spiceinit() == ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]
