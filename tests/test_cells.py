"""Structure of the leaf cells: kit devices only, with junctions and a reason for each size."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases"
LEAF_CELLS = ("pixel", "colsrc", "colamp", "cds", "bias")

KIT_PREFIX = "sky130_fd_pr__"
MOS_PARAMETERS = ("nf", "ad", "as", "pd", "ps")
IDEAL_ELEMENTS = "vefghbrclsw"


def subcircuit_names(text):
    return {match.lower() for match in re.findall(r"^\s*\.subckt\s+(\S+)", text, re.IGNORECASE | re.MULTILINE)}


def project_cells():
    names = set()
    for path in (ROOT / "cells").glob("*.spice"):
        names |= subcircuit_names(path.read_text())
    return names


def split_comment(line):
    """Text and inline comment of a line (ngspice's ';' and ' $')."""
    parts = re.split(r";|\s\$", line, maxsplit=1)
    return parts[0].strip(), len(parts) > 1


def devices(text):
    """[statement, commented] for each element inside a subcircuit, continuation lines joined."""
    found, inside, above = [], False, ""
    for raw in text.splitlines():
        line = raw.strip()
        if line.lower().startswith(".subckt"):
            inside = True
        elif line.lower().startswith(".ends"):
            inside = False
        elif inside and line.startswith("+") and found:
            body, commented = split_comment(line[1:])
            found[-1] = [f"{found[-1][0]} {body}", found[-1][1] or commented]
        elif inside and line and line[0] not in "*.":
            body, commented = split_comment(line)
            found.append([body, commented or above.startswith("*")])
        above = line
    return found


def problems(path, known_cells):
    text = path.read_text()
    known_cells = known_cells | subcircuit_names(text)
    found = [] if path.stem.lower() in known_cells else [f"no subcircuit named {path.stem}"]

    for statement, commented in devices(text):
        # tokens with 'key = value' and '{expression}' each made one word
        statement = re.sub(r"\{[^}]*\}", lambda match: match[0].replace(" ", ""), statement)
        tokens = re.sub(r"\s*=\s*", "=", statement).split()
        name = tokens[0]
        if name[0].lower() in IDEAL_ELEMENTS:
            found.append(f"{name}: ideal element")
            continue
        if name[0].lower() != "x":
            found.append(f"{name}: not a subcircuit instance")
            continue

        model = [token for token in tokens[1:] if "=" not in token][-1].lower()
        parameters = {token.split("=")[0].lower() for token in tokens if "=" in token}
        if not (model.startswith(KIT_PREFIX) or model in known_cells):
            found.append(f"{name}: {model} is neither a kit device nor a project cell")
        if model.startswith(KIT_PREFIX) and "fet" in model:
            missing = [key for key in MOS_PARAMETERS if key not in parameters]
            if missing:
                found.append(f"{name}: no {' '.join(missing)}")
        if not commented:
            found.append(f"{name}: no comment giving the reason for its size")
    return found


@pytest.mark.parametrize("cell", LEAF_CELLS)
def test_leaf_cell(cell):
    path = ROOT / "cells" / f"{cell}.spice"
    if not path.exists():
        pytest.xfail("not built yet")
    assert problems(path, project_cells()) == []


# the check itself
def test_good_cell_passes():
    assert problems(CASES / "cell_good.spice", set()) == []


def test_bad_cell_is_caught():
    assert problems(CASES / "cell_bad.spice", set()) == [
        "xp: no comment giving the reason for its size",
        "xn: no nf ad as pd ps",
        "c1: ideal element",
        "xu: opamp is neither a kit device nor a project cell",
    ]
