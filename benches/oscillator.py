"""Shared pieces of the command benches: the oscillator with bias and buffer, an ngspice runner and a netlist flattener."""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# One oscillator: bias, core, transformer and buffer with its next-stage load.
# Node names carry a suffix so that several copies can share one deck.
OSCILLATOR = """
xbias{tag} vdd 0 iref{tag} {enable} {band} {tp2} {tp1} {tp0} {ts2} {ts1} {ts0} vbp{tag} vbs{tag} vbb{tag} vbd{tag} vcal{tag} fintank_bias
iref{tag} vdd iref{tag} 100u
xcore{tag} vdd 0 p1p{tag} p1n{tag} s2p{tag} s2n{tag} vbp{tag} vbs{tag} {d3} {d2} {d1} {d0} vtune{tag} fintank_core
xt{tag} p1p{tag} p1n{tag} s2p{tag} s2n{tag} vdd fintank_transformer
xbuffer{tag} vdd 0 p1p{tag} p1n{tag} vbb{tag} ckp{tag} ckn{tag} fintank_buffer
* divider input and clock output load
cckp{tag} ckp{tag} 0 130f
cckn{tag} ckn{tag} 0 130f
cfilter{tag} vcal{tag} 0 10p
{tune}
"""


def oscillator(tag, band, code, enable="vdd", tune=None, primary_tail=3, secondary_tail=1):
    """Netlist of one copy; tune=None holds VTUNE at VCAL, otherwise VTUNE is driven to that voltage through 1 kohm.

    The default tail codes are the operating point that benches/tail_codes.inc gives the decks.
    """
    bits = {f"d{bit}": ("vdd" if code >> bit & 1 else "0") for bit in range(4)}
    bits.update({f"tp{bit}": ("vdd" if primary_tail >> bit & 1 else "0") for bit in range(3)})
    bits.update({f"ts{bit}": ("vdd" if secondary_tail >> bit & 1 else "0") for bit in range(3)})
    if tune is None:
        tune_lines = f"rfilter{tag} vcal{tag} vtune{tag} 1k"
    else:
        tune_lines = f"vtune_src{tag} tune_src{tag} 0 {tune}\nrtune{tag} tune_src{tag} vtune{tag} 1k"
    band_node = "vdd" if band == "high" else "0"
    return OSCILLATOR.format(tag=tag, enable=enable, band=band_node, tune=tune_lines, **bits)


def header():
    """Models, corner and cells that signoff hands to a command bench, and the transformer model."""
    return (f".include {os.environ['SIGNOFF_HEADER']}\n.include {os.environ['SIGNOFF_NETLIST']}\n"
            f".include {ROOT}/ip/fintank_transformer.spice\nvdd vdd 0 {{vdd}}\n")


def vtune_range(vdd):
    """Ends of the VTUNE range: the low end keeps the varactor oxide within its rating at the top of the swing."""
    return max(0.2, vdd - 1.5), vdd - 0.2


def run(deck_text, path, product):
    path.write_text(deck_text)
    result = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=path.parent)
    if result.returncode != 0 or not Path(product).exists():
        sys.exit(f"ngspice failed on {path.name}:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return result.stdout


# FLATTENING
MOS_MODELS = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"}


def read_subcircuits(text):
    subcircuits = {}
    current = None
    lines = []
    for raw in text.splitlines():
        if lines and raw.startswith("+"):
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = {"ports": ports, "instances": []}
            subcircuits[words[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is not None and keyword.startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            current["instances"].append((words[0], nodes[:-1], nodes[-1]))
    return subcircuits


def flat_devices(subcircuits, cell, instance, connections):
    """MOS devices below one instance as (name, model, [d, g, s, b]) with ngspice node names."""
    definition = subcircuits[cell]
    mapping = dict(zip(definition["ports"], connections))
    devices = []
    for name, nodes, model in definition["instances"]:
        local = [mapping.get(node, "0" if node == "0" else f"{instance}.{node}") for node in nodes]
        if model in MOS_MODELS:
            devices.append((f"{instance}.{name}", model, local))
        elif model in subcircuits:
            devices.extend(flat_devices(subcircuits, model, f"{instance}.{name}", local))
    return devices
