# Mismatch draw tests

import math
import re
from pathlib import Path

import numpy as np
import pytest
from scipy.stats import chi2

from aucbidi import offset_bench
from aucbidi.mismatch import SIGMA_ONE_FIN, MismatchError, mismatched_cell

ROOT = Path(__file__).resolve().parent.parent

NETLIST = """* two cells
.subckt pair inp inn out vdd vss
NM1 out inp tail vss nmos_lvt l=20n nfin=4 nf=2 asej={ 4 * 2 * 7.3e-16 }
+ pdej={ 2 * ( 4 * 54e-9 + 54e-9 ) }
NM2 vdd inn tail vss nmos_lvt l=20n nfin=1 nf=1
R1 vdd out {440*rscale} m=1
C1 out vss {0.15f*cscale} m=1
NM3 tail vdd vss vss nmos_lvt l=2e-08 nfin=3 $x=0.071 $y=0.027
.ends pair
.subckt other a b
NM1 a b a a pmos_lvt l=20n nfin=2
.ends
"""


def draw(text=NETLIST, cell="pair", name="pair_copy", seed=7):
    return mismatched_cell(text, cell, name, np.random.default_rng(seed))


# Known answers

def test_copy_is_renamed_and_every_device_drawn():
    text, draws = draw()
    print(text)
    assert text.splitlines()[0] == ".subckt pair_copy inp inn out vdd vss"
    assert text.splitlines()[-1] == ".ends pair_copy"
    assert [(device, fins) for device, fins, _ in draws] == [("NM1", 8), ("NM2", 1), ("NM3", 3)]
    assert text.count("delvtrand=") == 3
    assert "R1 vdd out {440*rscale} m=1" in text and "C1 out vss" in text
    assert "NM1 a b a a" not in text


def test_draws_follow_the_generator_in_netlist_order():
    _, draws = draw(seed=11)
    normal = np.random.default_rng(11).standard_normal(3)
    for (device, fins, volts), expected in zip(draws, normal):
        assert volts == pytest.approx(expected * SIGMA_ONE_FIN / math.sqrt(fins), rel=1e-12)


def test_sigma_falls_with_the_root_of_the_fins():
    # one fin gets 25 mV per unit normal draw, eight fins a factor 2.83 less
    _, draws = draw(seed=3)
    normal = np.random.default_rng(3).standard_normal(3)
    assert draws[1][2] / normal[1] == pytest.approx(0.025)
    assert draws[0][2] / normal[0] == pytest.approx(0.025 / math.sqrt(8))


def test_value_sits_before_an_inline_comment():
    text, draws = draw()
    line = next(line for line in text.splitlines() if line.startswith("NM3"))
    assert re.search(r"nfin=3 delvtrand=\S+ \$x=0\.071", line), line
    assert float(re.search(r"delvtrand=(\S+)", line)[1]) == pytest.approx(draws[2][2], rel=1e-6)


def test_continuation_lines_are_joined():
    text, _ = draw()
    line = next(line for line in text.splitlines() if line.startswith("NM1"))
    assert "pdej=" in line and "delvtrand=" in line
    assert not any(line.startswith("+") for line in text.splitlines())


def test_two_copies_draw_apart():
    rng = np.random.default_rng(5)
    _, first = mismatched_cell(NETLIST, "pair", "pair_a", rng)
    _, second = mismatched_cell(NETLIST, "pair", "pair_b", rng)
    assert all(one[2] != two[2] for one, two in zip(first, second))


# Missing or garbled input

@pytest.mark.parametrize("text, cell, message", [
    (NETLIST, "absent", "no .subckt absent"),
    (NETLIST + NETLIST, "pair", "appears 2 times"),
    (NETLIST.replace(".ends pair\n", ""), "pair", "nested .subckt"),
    (".subckt pair a b\nNM1 a b a a nmos_lvt l=20n nfin=2\n", "pair", "has no .ends"),
    (NETLIST.replace("nfin=1 nf=1", "nf=1"), "pair", "NM2 has no nfin"),
    (NETLIST.replace("nfin=1 nf=1", "nfin=two nf=1"), "pair", "nfin=two, not a whole number"),
    (NETLIST.replace("nfin=1 nf=1", "nfin=1 nf=0"), "pair", "0 fins"),
    (NETLIST.replace("NM2 vdd", "M2 vdd"), "pair", "M instance"),
    (NETLIST.replace("R1 vdd out", "X1 vdd out inv"), "pair", "keep its devices matched"),
    (NETLIST.replace("nfin=1 nf=1", "nfin=1 nf=1 delvtrand=0.01"), "pair", "already has a delvtrand"),
    (".subckt empty a b\nR1 a b 1k\n.ends\n", "empty", "no BSIM-CMG device"),
])
def test_garbled_netlist_fails(text, cell, message):
    with pytest.raises(MismatchError, match=message):
        draw(text, cell)


def test_bad_copy_name_fails():
    with pytest.raises(MismatchError, match="not a subcircuit name"):
        draw(name="two words")


# The offset bench's own deck for one seed

def signoff_style(cell):
    """A leaf netlist of xschem as signoff serves it: subcircuit lines live, devices as N."""
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    assert path.is_file(), f"{path} is missing; run make netlist"
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            line = line[2:]
        elif line.startswith("M"):
            line = "N" + line
        lines.append(line)
    return "\n".join(lines) + "\n"


def test_seed_deck_draws_at_the_stated_sigma():
    netlist = signoff_style("sum_amp") + signoff_style("slicer")
    template = offset_bench.read_template(offset_bench.TEMPLATE)
    deck, draws = offset_bench.seed_deck(template, "header.spice", "cells.spice", netlist, 1,
                                         offset_bench.DECK_VALUES)
    print(f"seed deck of seed 1 holds {len(draws)} draws")

    # every device of the three copies carries a value, read back from the deck
    found = []
    for line in re.findall(r"(?m)^N\S+ .*$", deck):
        value = re.search(r"\bdelvtrand=(\S+)", line)
        assert value, f"device without a draw: {line[:60]}"
        nfin = int(re.search(r"\bnfin=(\d+)", line)[1])
        nf = int(re.search(r"\bnf=(\d+)", line)[1]) if re.search(r"\bnf=", line) else 1
        found.append((float(value[1]), nfin * nf))
    devices = {cell: len(re.findall(r"(?m)^N", signoff_style(cell))) for cell in ("sum_amp", "slicer")}
    assert len(found) == len(draws) == devices["sum_amp"] + 2 * devices["slicer"]

    # the bench instantiates the copies
    for name in ("sum_amp_mismatch", "slicer_a_mismatch", "slicer_b_mismatch"):
        assert re.search(rf"(?m)^\.subckt {name}\b", deck)
        assert re.search(rf"(?m)^X\S+ .* {name}\s*$", deck)

    # normalised draws are unit normal: a factor 2 in sigma lands far outside these bounds
    normal = np.array([volts * math.sqrt(fins) / 25e-3 for volts, fins in found])
    total = float(np.sum(normal ** 2))
    low, high = chi2.ppf(0.0005, normal.size), chi2.ppf(0.9995, normal.size)
    print(f"sum of squares {total:.1f} over {normal.size} devices, bounds {low:.1f} to {high:.1f}")
    assert low < total < high
    assert not low < 4 * total < high and not low < total / 4 < high
    assert abs(normal.mean()) < 4 / math.sqrt(normal.size)

    # the two slicers never share a draw
    slicer_a = [volts for name, _, _, volts in draws if name == "slicer_a_mismatch"]
    slicer_b = [volts for name, _, _, volts in draws if name == "slicer_b_mismatch"]
    assert len(slicer_a) == len(slicer_b) and not set(slicer_a) & set(slicer_b)
