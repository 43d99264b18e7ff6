"""The whole-filter decks of benches/, and running them in ngspice.

Each deck runs by hand in benches/ at the kit's typical corner. For a run from
here, its own models, leaf-cell includes, .temp and .param vdd give way to the
corner's header and netlist, and its parents are built again from cells/.

python3 -m athryx.deck writes the edited parents that loops.sp and kick.sp
include when they are run by hand.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
LEAF_CELLS = ("ccii", "buffer", "bias", "trimcap")
PARENT_CELLS = ("integrator", "invamp", "athryx_lpf")
KIT_LIBRARY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
CONTROL_SETTINGS = "set num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=10"
GENERATE_COMMAND = "python3 -m athryx.deck"

# current step into n1
KICK_AMPS = 10e-6
KICK_SECONDS = 1e-6
EDGE_SECONDS = 1e-9

# the conveyors' feedback inputs and the buffer's, as instance paths in the dut
LOOP_PROBES = {
    "ccii1": ("xintegrator1", "integrator"),
    "ccii2": ("xintegrator2", "integrator"),
    "ccii3": ("xinvamp", "invamp"),
    "buffer": ("", "athryx_lpf"),
}

# benches whose parents are edited
PARENT_EDITS = {
    "loops": {"probes": True, "outer_loop_open": True},
    "kick": {"kick": f"ikick VSS n1 pwl(0 0 {KICK_SECONDS} 0 {KICK_SECONDS + EDGE_SECONDS} {KICK_AMPS})"},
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


def parent_cells(probes=False, outer_loop_open=False, kick=None, text=None):
    """Text of the parent cells, edited for a bench where asked.

    text is the parents to edit, by default read from cells/. probes puts Tian
    probes at every follower's feedback input, outer_loop_open opens the filter's
    loop for ac at CCII2's Y, and kick adds the given current source line into N1.
    """
    if text is None:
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


def bench_parents(bench, text=None):
    """The parents as bench simulates them: text, or cells/, with the bench's edits."""
    return parent_cells(text=text, **PARENT_EDITS.get(bench, {}))


def parents_file(bench):
    return BENCHES / f"parents_{bench}.spice"


def generated_parents(bench):
    """The committed text of parents_file(bench), built from cells/."""
    first = f"* generated from cells/ by {GENERATE_COMMAND}, do not edit\n"
    return first + bench_parents(bench).rstrip("\n") + "\n"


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


def bench_text(bench, corner, code=None, params=None, netlist=None, parents=None, control=None, after=None):
    """The deck benches/BENCH.sp made ready to run at a corner, as text.

    The deck's .lib line gives way to an include of corner.header (models,
    temperature, vdd and any mismatch seed), and its own .temp and .param vdd
    lines are dropped. Its includes of the leaf cells become netlist, and its
    includes of the parents become parents, each placed once where the first
    of them stood.

    bench      name of the deck in benches/, without .sp
    corner     a Corner, for its header and netlist files
    code       trim code 0 to 7 set on the deck's .param code line; None keeps the deck's own
    params     other .param values to set, by name (filter_thd's tone); each must have its
               own .param line in the deck
    netlist    SPICE text of the leaf cells; by default an include of corner.netlist
    parents    SPICE text of integrator, invamp and athryx_lpf; by default
               bench_parents(bench), read from cells/ with the bench's edits, and left out
               of a block bench that includes no parent. A caller with
               parents of its own that loops or kick is to probe passes them through
               bench_parents(bench, text) first.
    control    text that replaces everything between .control and .endc; None keeps the
               deck's own. It should begin with CONTROL_SETTINGS, since the deck's settings
               go with its block.
    after      control lines added at the end of the block, after the deck's own or control
    """
    path = BENCHES / f"{bench}.sp"
    if not path.is_file():
        raise SimulationError(f"no deck {path}")
    settings = dict(params or {})
    if code is not None:
        settings["code"] = code
    leaves = netlist if netlist is not None else f".include {corner.netlist}"
    explicit_parents = parents is not None
    parents = parents if explicit_parents else bench_parents(bench)
    lines = path.read_text().splitlines()
    text = [lines[0]]
    placed, done, in_control = set(), set(), False
    for line in lines[1:]:
        words = line.split()
        first = words[0].lower() if words else ""

        # control block
        if first == ".control":
            in_control = True
            placed.add("control")
            text.append(line)
            if control is not None:
                text.append(control.strip("\n"))
            continue
        if first == ".endc":
            in_control = False
            if after is not None:
                text.append(after.strip("\n"))
        elif in_control:
            if control is None:
                text.append(line)
            continue

        # models and conditions
        if first == ".lib":
            if Path(words[1]).name != KIT_LIBRARY.name:
                raise SimulationError(f"{path}: a .lib other than the kit's: {line}")
            text.append(f".include {corner.header}")
            placed.add("header")
            continue
        if first == ".temp" or re.match(r"(?i)\.param\s+vdd\s*=", line):
            continue

        # cells
        if first in (".include", ".inc"):
            stem = Path(words[1].strip("'\"")).stem
            if stem in LEAF_CELLS:
                group, replacement = "netlist", leaves
            elif stem in PARENT_CELLS or stem == parents_file(bench).stem:
                group, replacement = "parents", parents
            else:
                raise SimulationError(f"{path}: an include of neither a leaf cell nor the parents: {line}")
            if group not in placed:
                text.append(replacement.rstrip("\n"))
                placed.add(group)
            continue

        # parameters set by the caller
        match = re.match(r"(?i)\.param\s+(\w+)\s*=", line)
        if match and match[1] in settings:
            if len(line.split("=")) != 2:
                raise SimulationError(f"{path}: {match[1]} shares its .param line: {line}")
            text.append(f".param {match[1]}={settings[match[1]]}")
            done.add(match[1])
            continue
        text.append(line)

    required = ("header", "netlist", "control") + (("parents",) if explicit_parents else ())
    missing = [part for part in required if part not in placed]
    missing += [f".param {name}" for name in settings if name not in done]
    if missing:
        raise SimulationError(f"{path} has no {', '.join(missing)} to set")
    return "\n".join(text) + "\n"


def written_files(text):
    """The files that a deck's wrdata lines name."""
    return re.findall(r"(?im)^\s*wrdata\s+(\S+)", text)


def run(corner, name, text, outputs=None):
    """Run one deck in the corner's folder and check that it wrote every output file.

    outputs defaults to every file that the deck's wrdata lines name.
    """
    if outputs is None:
        outputs = written_files(text)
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


def main(arguments):
    if arguments:
        print(f"usage: {GENERATE_COMMAND}", file=sys.stderr)
        return 2
    for bench in PARENT_EDITS:
        path = parents_file(bench)
        path.write_text(generated_parents(bench))
        print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
