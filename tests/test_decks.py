import re
import shutil
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from athryx import benches, deck
from athryx.benches import BENCHES, CODES, search_control
from athryx.deck import (BENCHES as DECKS, GENERATE_COMMAND, PARENT_EDITS, ROOT, SPICEINIT, SimulationError,
                         bench_text, generated_parents, parents_file)

CORNER = SimpleNamespace(name="test", header=Path("/corner/header.spice"), netlist=Path("/corner/cells.spice"))
DECK_NAMES = sorted({"filter_thd" if name == "filter_overload" else name for name in BENCHES})


# generated parents

@pytest.mark.parametrize("bench", sorted(PARENT_EDITS))
def test_generated_parents_match_cells(bench):
    path = parents_file(bench)
    assert path.is_file(), f"{path} is missing: run {GENERATE_COMMAND}"
    assert path.read_text() == generated_parents(bench), f"{path} differs from cells/: run {GENERATE_COMMAND}"


@pytest.mark.parametrize("bench", sorted(PARENT_EDITS))
def test_generated_parents_say_how(bench):
    first = parents_file(bench).read_text().splitlines()[0]
    assert first.startswith("* generated") and GENERATE_COMMAND in first


# assembled decks

@pytest.mark.parametrize("bench", DECK_NAMES)
def test_bench_text_takes_the_corner(bench):
    text = bench_text(bench, CORNER, code=5)
    lines = text.lower().splitlines()
    assert lines[0] == (DECKS / f"{bench}.sp").read_text().splitlines()[0].lower()
    assert lines.count(f".include {CORNER.header}") == 1
    assert lines.count(f".include {CORNER.netlist}") == 1
    assert ".param code=5" in lines
    assert not [line for line in lines if line.startswith((".lib", ".temp", ".param vdd", ".include ../"))]
    assert not [line for line in lines if line.startswith(".include") and "parents_" in line]
    for cell in ("integrator", "invamp", "athryx_lpf"):
        assert len(re.findall(rf"(?m)^\.subckt {cell}\b", text.lower())) == 1
    assert lines[-1] == ".end"


def test_bench_text_edits_only_the_benches_that_need_it():
    assert "feedback_probe" in bench_text("loops", CORNER)
    assert "y2_break" in bench_text("loops", CORNER)
    assert "ikick VSS n1" in bench_text("kick", CORNER)
    for bench in ("filter_ac", "func"):
        text = bench_text(bench, CORNER)
        assert "feedback_probe" not in text and "ikick" not in text


def test_bench_text_sets_the_tone():
    text = bench_text("filter_thd", CORNER, code=2, params={"tone": 0.123})
    assert ".param tone=0.123" in text.splitlines()
    with pytest.raises(SimulationError):
        bench_text("filter_ac", CORNER, params={"tone": 0.1})


def test_bench_text_takes_other_cells_and_control():
    text = bench_text("filter_ac", CORNER, netlist="* leaf model", parents="* parents model",
                      control="echo done")
    assert "* leaf model" in text and "* parents model" in text
    assert ".subckt athryx_lpf" not in text.lower()
    control = text[text.index(".control"):text.index(".endc")]
    assert control.splitlines()[1:] == ["echo done"]


@pytest.mark.parametrize("bench", ["filter_ac", "loops", "kick"])
def test_a_patched_cell_reaches_the_run(bench, tmp_path, monkeypatch):
    """The parents come from cells/ at run time, not from the committed parents files."""
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    patch = ROOT / "tests/faults/swapped_integrator_resistors.patch"
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    monkeypatch.setattr(deck, "ROOT", tmp_path)
    text = bench_text(bench, CORNER)
    assert re.search(r"(?m)^xintegrator1 .* integrator rlength=14\.95 cnom=42\.4$", text)


def test_search_runs_every_code_in_one_deck():
    text = bench_text("filter_ac", CORNER, control=search_control())
    assert re.findall(r"(?m)^alterparam code=(\d)$", text) == [str(code) for code in CODES]
    assert text.count("\nreset\n") == len(CODES)
    assert "wrdata filter_ac.txt" not in text


def test_trim_bits_follow_code_in_one_run(tmp_path):
    """The deck's bit expressions, with alterparam and reset, drive the trim sources of every code."""
    lines = (DECKS / "filter_ac.sp").read_text().splitlines()
    kept = [line for line in lines if line.startswith((".param", "vtrim"))]
    assert len([line for line in kept if line.startswith("vtrim")]) == 3
    control = []
    for code in CODES:
        control += [f"alterparam code={code}", "reset", "op",
                    "print v(trim0_source) v(trim1_source) v(trim2_source)"]
    deck = ["trim bits", *kept, *(f"rload{bit} trim{bit}_source 0 1k" for bit in range(3)),
            ".control", *control, ".endc", ".end"]
    (tmp_path / "bits.sp").write_text("\n".join(deck) + "\n")
    (tmp_path / ".spiceinit").write_text(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", "bits.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    volts = [float(value) for value in re.findall(r"v\(trim\d_source\) = (\S+)", result.stdout)]
    assert len(volts) == 3 * len(CODES), result.stdout
    for code in CODES:
        expected = [1.8 * ((code >> bit) & 1) for bit in range(3)]
        assert volts[3 * code:3 * code + 3] == pytest.approx(expected, abs=1e-9), f"code {code}"


def spice_number(text):
    scale = {"meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12}
    text = text.lower()
    for suffix in ("meg", "k", "m", "u", "n", "p"):
        if text.endswith(suffix):
            return float(text[: -len(suffix)]) * scale[suffix]
    return float(text)


def deck_line(bench, first):
    lines = (DECKS / f"{bench}.sp").read_text().splitlines()
    (line,) = [line for line in lines if line.split()[:1] == [first]]
    return line


def test_deck_timings_are_the_measurements():
    supply = deck_line("kick", "vsupply")
    step = re.search(r"pwl\(0 \{vdd\} (\S+) \{vdd\} (\S+) \{vdd\+(\S+)\}\)", supply)
    assert spice_number(step[1]) == pytest.approx(benches.SUPPLY_STEP_SECONDS)
    assert spice_number(step[2]) - spice_number(step[1]) == pytest.approx(deck.EDGE_SECONDS)
    assert float(step[3]) == pytest.approx(benches.SUPPLY_STEP_VOLTS)
    assert spice_number(deck_line("kick", "tran").split()[2]) == pytest.approx(benches.KICK_STOP_SECONDS)
    assert spice_number(deck_line("func", "vtone_low").split()[-1].rstrip(")")) == benches.TONE_HZ
    assert spice_number(deck_line("func", "vtone_high").split()[-1].rstrip(")")) == benches.STOP_TONE_HZ
    assert spice_number(deck_line("filter_thd", "vinput").split()[-1].rstrip(")")) == benches.TONE_HZ


def test_sampled_deck_holds_one_coherent_tone_period_after_settling():
    track = re.search(r"pulse\(0 \{vdd\} (\S+) (\S+) (\S+) (\S+) (\S+)\)", deck_line("filter_sampled", "vtrack"))
    delay, rise, fall, width, period = (spice_number(value) for value in track.groups())
    assert spice_number(deck_line("filter_sampled", "vinput").split()[-1].rstrip(")")) == benches.TONE_HZ
    assert benches.SAMPLE_COUNT * period * benches.TONE_HZ == pytest.approx(1)
    assert rise / 2 + width + fall / 2 == pytest.approx(50e-9)
    stop = spice_number(deck_line("filter_sampled", "tran").split()[2])
    instants = delay + rise + width + fall / 2 + benches.SAMPLE_OFFSET_SECONDS + period * np.arange(1000)
    instants = instants[instants <= stop]
    assert instants.size >= benches.SAMPLE_COUNT
    assert instants[-benches.SAMPLE_COUNT] >= benches.SETTLE_SECONDS
    assert instants[-benches.SAMPLE_COUNT - 1] < benches.SETTLE_SECONDS


def test_sampled_deck_has_every_element_that_the_static_load_removes():
    names = {line.split()[0] for line in (DECKS / "filter_sampled.sp").read_text().splitlines() if line.strip()}
    assert set(benches.ADC_ELEMENTS) <= names


def subckt_lines(text, name):
    match = re.search(rf"(?ims)^\.subckt {name}\b.*?^\.ends", text)
    assert match, f"no subckt {name}"
    return [line.split() for line in match.group(0).splitlines()
            if line.strip() and not line.startswith("*") and not line.lower().startswith(".ends")]


@pytest.mark.parametrize("cell", ["integrator", "athryx_lpf"])
def test_split_supply_copies_follow_cells(cell):
    """filter_psrr_split.sp's copies, with every supply pin named VDD again, are the cells."""
    split = (DECKS / "filter_psrr_split.sp").read_text()
    lines = []
    for tokens in subckt_lines(split, f"{cell}_split"):
        tokens = ["VDD" if token.upper().startswith("VDD_") else token for token in tokens]
        tokens = [token[: -len("_split")] if token.endswith("_split") else token for token in tokens]
        lines.append([token for index, token in enumerate(tokens)
                      if token != "VDD" or tokens[index - 1] != "VDD"])
    assert lines == subckt_lines((ROOT / "cells" / f"{cell}.spice").read_text(), cell)
