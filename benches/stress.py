"""Largest voltage across any two terminals of every MOS in the core and buffer, both bands, codes 0 and 15, both VTUNE ends."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from fintank import measure  # noqa: E402
from oscillator import flat_devices, header, oscillator, read_subcircuits, run, vtune_range  # noqa: E402

CODES = (0, 15)


def cells(code):
    """Instances of the oscillator copy with no suffix, and the nodes on their ports."""
    bits = ["vdd" if code >> bit & 1 else "0" for bit in (3, 2, 1, 0)]
    return [("xcore", "fintank_core", ["vdd", "0", "p1p", "p1n", "s2p", "s2n", "vbp", "vbs", *bits, "vtune"]),
            ("xbuffer", "fintank_buffer", ["vdd", "0", "p1p", "p1n", "vbb", "ckp", "ckn"])]


DECK = """device stress
{circuit}
ikick p1n p1p pwl(0 0 1n 0 1.05n 25u 1.1n 0)
.control
set num_threads=1
save {nodes}
tran 5p 50n 0 5p
wrdata {out} {nodes}
.endc
.end
"""


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    subcircuits = read_subcircuits(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    worst = (0.0, "")
    worst_varactor = 0.0
    lowest_switch_node = None
    for band in ("low", "high"):
        for code in CODES:
            for tune in vtune_range(vdd):
                devices = []
                for instance, cell, ports in cells(code):
                    devices.extend(flat_devices(subcircuits, cell, instance, ports))
                nodes = sorted({node for _, _, terminals in devices for node in terminals if node != "0"})
                circuit = header() + oscillator("", band, code, tune=tune)
                wave = work / f"stress_{band}_{code}_{tune:.2f}.txt"
                run(DECK.format(circuit=circuit, nodes=" ".join(nodes), out=wave), work / f"stress_{band}_{code}.sp", wave)
                time, columns = measure.read_wrdata(wave, len(nodes))
                voltage = dict(zip(nodes, columns))
                voltage["0"] = np.zeros_like(time)
                settled = time > 10e-9
                for name, _, (drain, gate, source, body) in devices:
                    for first, second in ((gate, source), (gate, drain), (drain, source)):
                        across = np.max(np.abs(voltage[first][settled] - voltage[second][settled]))
                        if across > worst[0]:
                            worst = (across, f"{name} {band} code {code} VTUNE {tune:.2f} V")
                        if re.search(r"^xcore\.xv[ps]\d$", name):
                            worst_varactor = max(worst_varactor, across)
                    if re.search(r"\.xbank[ps]\.xs\d$", name):
                        low = min(np.min(voltage[drain][settled]), np.min(voltage[source][settled]))
                        lowest_switch_node = low if lowest_switch_node is None else min(lowest_switch_node, low)
    print(f"worst device: {worst[1]}")
    print(f"max_terminal_v = {worst[0]:.4f}")
    print(f"varactor_max_v = {worst_varactor:.4f}")
    print(f"switch_node_min_v = {lowest_switch_node:.4f}")


if __name__ == "__main__":
    main()
