"""Shared pieces of the command benches: the oscillator with bias and buffer, an ngspice runner and a netlist flattener."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# One oscillator: bias, core, the core's leads, transformer and buffer with its next-stage load.
# Node names carry a suffix so that several copies can share one deck.
OSCILLATOR = """
xbias{tag} vdd 0 iref{tag} en{tag} band{tag} tp2{tag} tp1{tag} tp0{tag} ts2{tag} ts1{tag} ts0{tag} vbp{tag} vbs{tag} vbb{tag} vbd{tag} vcal{tag} fintank_bias
iref{tag} vdd iref{tag} 100u
xcore{tag} vdd 0 c1p{tag} c1n{tag} c2p{tag} c2n{tag} vbp{tag} vbs{tag} d3{tag} d2{tag} d1{tag} d0{tag} vtune{tag} fintank_core
xleads{tag} p1p{tag} p1n{tag} s2p{tag} s2n{tag} c1p{tag} c1n{tag} c2p{tag} c2n{tag} fintank_leads
xt{tag} p1p{tag} p1n{tag} s2p{tag} s2n{tag} vdd fintank_transformer
xbuffer{tag} vdd 0 p1p{tag} p1n{tag} vbb{tag} ckp{tag} ckn{tag} fintank_buffer
* divider input and clock output load
cckp{tag} ckp{tag} 0 130f
cckn{tag} ckn{tag} 0 130f
cfilter{tag} vcal{tag} 0 10p
* control pins behind 1 kohm
{controls}
{tune}
"""

# Several tagged copies in one transient from the same kick, so that their time steps match, and each
# copy's tank voltage written out.
COPIES = """{title}
{circuit}
{sources}
.control
set num_threads=1
save {saves}
tran 5p {stop} 0 5p
{lets}
wrdata {out} {vectors}
.endc
.end
"""


def copies_transient(title, circuit, sources, tanks, stop, out, nodes=()):
    """Deck of oscillator copies in one transient; tanks maps each written vector to its two nodes, and
    nodes are written after them as they are."""
    vectors = list(tanks) + [f"v({node})" for node in nodes]
    return COPIES.format(title=title, circuit=circuit, sources="\n".join(sources),
                         saves=" ".join([f"{plus} {minus}" for plus, minus in tanks.values()] + list(nodes)),
                         lets="\n".join(f"let {name} = v({plus})-v({minus})" for name, (plus, minus) in tanks.items()),
                         stop=stop, out=out, vectors=" ".join(vectors))


CONTROL_PINS = ("en", "band", "d3", "d2", "d1", "d0", "tp2", "tp1", "tp0", "ts2", "ts1", "ts0")


def control_lines(tag, band, code, enable=True, primary_tail=3, secondary_tail=1):
    """Every control pin of one copy driven to VSS or VDD through 1 kohm.

    The default tail codes are the operating point that benches/tail_codes.inc gives the decks.
    """
    high = {"en": enable, "band": band == "high"}
    high.update({f"d{bit}": bool(code >> bit & 1) for bit in range(4)})
    high.update({f"tp{bit}": bool(primary_tail >> bit & 1) for bit in range(3)})
    high.update({f"ts{bit}": bool(secondary_tail >> bit & 1) for bit in range(3)})
    return "\n".join(f"v{pin}{tag} {pin}_src{tag} 0 {'{vdd}' if high[pin] else '0'}\n"
                     f"r{pin}{tag} {pin}_src{tag} {pin}{tag} 1k" for pin in CONTROL_PINS)


def oscillator(tag, band, code, enable=True, tune=None, primary_tail=3, secondary_tail=1):
    """Netlist of one copy; tune=None holds VTUNE at VCAL, otherwise VTUNE is driven to that voltage through 1 kohm."""
    controls = control_lines(tag, band, code, enable, primary_tail, secondary_tail)
    if tune is None:
        tune_lines = f"rfilter{tag} vcal{tag} vtune{tag} 1k"
    else:
        tune_lines = f"vtune_src{tag} tune_src{tag} 0 {tune}\nrtune{tag} tune_src{tag} vtune{tag} 1k"
    return OSCILLATOR.format(tag=tag, controls=controls, tune=tune_lines)


def header():
    """Models, corner and cells that signoff hands to a command bench, the transformer model and the core's leads."""
    return (f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f".include {ROOT}/ip/fintank_transformer.spice\n.include {ROOT}/ip/fintank_leads.spice\nvdd vdd 0 {{vdd}}\n")


def vtune_range(vdd):
    """Ends of the VTUNE range: the low end keeps the varactor oxide within its rating at the top of the swing."""
    return max(0.2, vdd - 1.5), vdd - 0.2


def run(deck_text, path, product):
    path.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=path.parent)
    errors = re.findall(r"^\s*error\b.*$", result.stdout + result.stderr, flags=re.IGNORECASE | re.MULTILINE)
    if result.returncode != 0 or errors or not Path(product).exists():
        sys.exit(f"ngspice failed on {path.name}:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return result.stdout


# FLATTENING
MOS_MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}
PASSIVE_MODELS = ("sky130_fd_pr__cap_", "sky130_fd_pr__res_")
IGNORED_CARDS = {".param", ".option", ".options"}


def logical_lines(text):
    """Lines with continuations joined and comments removed (a leading *, and $, ; or ** after a space)."""
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$|;|\s\*\*", raw)[0].rstrip()
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def read_subcircuits(text):
    """Subcircuits by lower-case name, each with its ports and its element lines as lower-case words."""
    subcircuits = {}
    current = None
    for line in logical_lines(text):
        words = line.lower().split()
        if words[0] == ".subckt":
            current = {"ports": [word for word in words[2:] if "=" not in word], "elements": []}
            subcircuits[words[1]] = current
        elif words[0] == ".ends":
            current = None
        elif current is not None:
            current["elements"].append(words)
    return subcircuits


def flatten(subcircuits, cell, instance, connections):
    """MOS devices below one instance as (name, model, [d, g, s, b]), and every net there, with ngspice node names.

    Reads both a hierarchical schematic and an extractor's flat netlist, and stops on any line it cannot place.
    """
    definition = subcircuits[cell]
    if len(connections) != len(definition["ports"]):
        sys.exit(f"{instance}: {len(connections)} connections for the {len(definition['ports'])} ports of {cell}")
    mapping = dict(zip(definition["ports"], connections))
    devices = []
    nets = set()

    def local(node):
        return mapping.get(node, "0" if node in ("0", "gnd") else f"{instance}.{node}")

    for words in definition["elements"]:
        name = f"{instance}.{words[0]}"
        kind = words[0][0]
        positional = [word for word in words[1:] if "=" not in word]
        if kind == "x" and len(positional) >= 2:
            model = positional[-1]
            terminals = [local(node) for node in positional[:-1]]
            if model in MOS_MODELS and len(terminals) == 4:
                devices.append((name, model, terminals))
                nets.update(terminals)
                continue
            if model in subcircuits:
                below, below_nets = flatten(subcircuits, model, name, terminals)
                devices.extend(below)
                nets.update(below_nets)
                continue
            if model.startswith(PASSIVE_MODELS) and len(terminals) in (2, 3):
                nets.update(terminals)
                continue
        elif kind == "m" and len(positional) >= 5 and positional[4] in MOS_MODELS:
            terminals = [local(node) for node in positional[:4]]
            devices.append((name, positional[4], terminals))
            nets.update(terminals)
            continue
        elif kind in "cr" and len(positional) >= 3:
            nets.update(local(node) for node in positional[:2])
            continue
        elif words[0] in IGNORED_CARDS:
            continue
        sys.exit(f"cannot read this line of {cell}: {' '.join(words)}")
    return devices, nets
