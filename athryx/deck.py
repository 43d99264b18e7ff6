"""Decks for the whole-filter benches, and running them in ngspice.

Under signoff the corner's models come from $SIGNOFF_HEADER and the leaf cells
from $SIGNOFF_NETLIST. Run by hand, the same decks take the kit's typical
corner and the leaf cells from cells/.
"""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
LEAF_CELLS = ("ccii", "buffer", "bias", "trimcap")
PARENT_CELLS = ("integrator", "invamp", "athryx_lpf")
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

# the conveyors' feedback inputs and the buffer's, as instance paths in the dut
LOOP_PROBES = {
    "ccii1": ("xintegrator1", "integrator"),
    "ccii2": ("xintegrator2", "integrator"),
    "ccii3": ("xinvamp", "invamp"),
    "buffer": ("", "athryx_lpf"),
}


class SimulationError(RuntimeError):
    """ngspice failed or left out what the bench asked for."""


class Corner:
    """Where a bench runs and what it simulates with."""

    def __init__(self, bench):
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
        if "SIGNOFF_HEADER" in os.environ:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.folder.mkdir(parents=True, exist_ok=True)
        else:
            self.folder = ROOT / "build" / "run" / bench / self.name
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(
                f".lib {KIT_LIBRARY} tt\n.temp 27\n.param vdd={self.vdd}\n"
            )
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text(
                "".join(f".include {ROOT / 'cells' / cell}.spice\n" for cell in LEAF_CELLS)
            )
        (self.folder / ".spiceinit").write_text(SPICEINIT)


def parent_cells(probes=False, outer_loop_open=False, kick=None):
    """Text of the parent cells, edited for a bench where asked.

    probes puts Tian probes at every follower's feedback input, outer_loop_open
    opens the filter's loop for ac at CCII2's Y, and kick adds the given current
    source line into N1.
    """
    text = "".join((ROOT / "cells" / f"{cell}.spice").read_text() for cell in PARENT_CELLS)
    if probes:
        for subckt in ("integrator", "invamp"):
            text = _edit_instance(text, subckt, "ccii", _probe_lines)
        text = _edit_instance(text, "athryx_lpf", "buffer", _probe_lines)
    if outer_loop_open:
        text = _edit_instance(text, "athryx_lpf", "integrator", _ac_break_lines, index=1)
    if kick:
        missing = set(kick.lower().split()[1:3]) - _nets(text, "athryx_lpf")
        if missing:
            raise SimulationError(f"athryx_lpf has no net {', '.join(sorted(missing))} for the kick")
        text = _edit_instance(text, "athryx_lpf", "invamp", lambda tokens: (tokens, [kick]))
    return text


def _nets(text, subckt):
    """Every net that the ports and element lines of subckt name, in lower case."""
    match = re.search(rf"^\.subckt {subckt}\b.*?^\.ends", text, re.S | re.M | re.I)
    if not match:
        raise SimulationError(f"no subckt {subckt} in the parent cells")
    nets = set()
    for line in match.group(0).lower().splitlines():
        tokens = [token for token in line.split() if "=" not in token]
        if line.startswith(".subckt"):
            nets.update(tokens[2:])
        elif line.startswith(("x", "r", "c", "m", "v", "i")) and len(tokens) > 2:
            nets.update(tokens[1:-1] if line.startswith("x") else tokens[1:3])
    return nets


def _probe_lines(tokens):
    """Break the feedback join of a ccii (XS, fifth node) or the buffer (FB) with a probe.

    The probe's sources start at ac 0, and the bench alters one at a time.
    """
    driven = tokens[4]
    tokens[5] = "feedback_probe"
    return tokens, [
        f"vprobe feedback_probe {driven} dc 0 ac 0",
        "iprobe 0 feedback_probe dc 0 ac 0",
    ]


def _ac_break_lines(tokens):
    """Feed CCII2's Y from N1 through 1 Mohm and hold it with 1 nF.

    Y is a gate, so its dc level stays that of N1. The break's pole sits at
    160 Hz, 76 dB down at the loop sweep's start, while every follower keeps
    its own terminations.
    """
    source = tokens[4]
    tokens[4] = "y2_break"
    return tokens, [
        f"xbreak_resistor {source} y2_break VSS sky130_fd_pr__res_high_po w=0.35 l=1003",
        "xbreak_capacitor y2_break VSS sky130_fd_pr__cap_mim_m3_1 w=707 l=707",
    ]


def _edit_instance(text, subckt, cell, edit, index=0):
    """Rewrite one instance of cell in subckt with edit(tokens) -> (tokens, lines after it)."""
    pattern = re.compile(rf"^(\.subckt {subckt}\b.*?^\.ends)", re.S | re.M | re.I)
    match = pattern.search(text)
    if not match:
        raise SimulationError(f"no subckt {subckt} in the parent cells")
    lines = match.group(1).splitlines()
    hits = [i for i, line in enumerate(lines) if line.lower().startswith("x")
            and cell in line.split()[1:]]
    if len(hits) <= index:
        raise SimulationError(f"{subckt} has no instance {index + 1} of {cell}")
    where = hits[index]
    tokens, extra = edit(lines[where].split())
    lines[where] = " ".join(tokens)
    lines[where + 1 : where + 1] = extra
    return text[: match.start()] + "\n".join(lines) + text[match.end() :]


def probe_path(probe):
    """Hierarchical names of a probe's node and voltage source in the bench."""
    instance, _ = LOOP_PROBES[probe]
    prefix = f"xdut.{instance}." if instance else "xdut."
    return prefix + "feedback_probe", f"v.{prefix}vprobe", f"i.{prefix}iprobe"


def deck(corner, title, circuit, control, **edits):
    """A whole deck: models, leaf cells, parents, the bench circuit and its control block."""
    return "\n".join([
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        parent_cells(**edits),
        circuit,
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=10",
        control,
        ".endc",
        ".end",
        "",
    ])


def run(corner, name, text, outputs):
    """Run one deck in the corner's folder and check that it wrote every output file."""
    path = corner.folder / f"{name}.sp"
    path.write_text(text)
    for output in outputs:
        (corner.folder / output).unlink(missing_ok=True)
    log = corner.folder / f"{name}.log"
    with log.open("w") as stream:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=corner.folder,
                                stdout=stream, stderr=subprocess.STDOUT)
    errors = [line for line in log.read_text(errors="replace").splitlines()
              if line.lower().startswith(("error", "fatal"))]
    missing = [output for output in outputs if not (corner.folder / output).is_file()]
    if result.returncode != 0 or errors or missing:
        detail = "; ".join(errors[:3] + [f"no {output}" for output in missing[:3]])
        raise SimulationError(f"{name} failed at {corner.name} (exit {result.returncode}): {detail}; see {log}")
    return [corner.folder / output for output in outputs]
