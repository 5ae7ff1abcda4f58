"""Device stress in the core and buffer at both bands, codes 0 and 15 and both VTUNE ends."""

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from fintank import measure  # noqa: E402
from oscillator import flatten, header, oscillator, read_subcircuits, run, vtune_range  # noqa: E402

CODES = (0, 15)

# Nodes of the deck that oscillator() writes with no suffix
CELLS = [("xcore", "fintank_core", ["vdd", "0", "c1p", "c1n", "c2p", "c2n", "vbp", "vbs", "d3", "d2", "d1", "d0", "vtune"]),
         ("xbuffer", "fintank_buffer", ["vdd", "0", "p1p", "p1n", "vbb", "ckp", "ckn"])]

# SWING-DRIVEN NETS
# The buffer's inputs are the primary's pins, on the far side of the leads from the core's own tank nodes. Inner
# nets are matched on the last part of their name, which is the same in the schematic (xcore.xbankp.a0) and in the
# flat extracted netlist (xcore.xbankp_a0).
CORE_TANK_NETS = {"c1p", "c1n", "c2p", "c2n"}
TANK_NETS = CORE_TANK_NETS | {"p1p", "p1n", "s2p", "s2n"}
TAIL_NET = re.compile(r"^(tailp|tails)$")
SWITCH_NET = re.compile(r"^[ab][0-3]$")
KINDS = ("pair", "tail", "bank switch", "varactor", "buffer input")

# A node may pass either rail by 5 mV before it counts, because ngspice's default reltol (1e-3) alone lets a
# node on the 1.98 V rail read about 2 mV beyond it
RAIL_TOLERANCE_V = 0.005

# Body terminals are left out: the swing only reverse-biases the drain and source junctions, which are rated
# far above it, and gate to body is not held to the limit
TERMINAL_PAIRS = (("g", "s", 1, 2), ("g", "d", 1, 0), ("d", "s", 0, 2))

DECK = """device stress
{circuit}
ikick p1n p1p pwl(0 0 1n 0 1.05n 25u 1.1n 0)
.control
set num_threads=1
set wr_singlescale
save {nodes}
tran 5p 50n 0 5p
wrdata {out} {nodes}
.endc
.end
"""


def last_part(net):
    return re.split(r"[./_]", net)[-1]


def swing_net(net):
    return net in TANK_NETS or bool(TAIL_NET.match(last_part(net)) or SWITCH_NET.match(last_part(net)))


def kind_of(model, terminals):
    """Which swing-driven device this is, from the nets on its terminals; None if the swing drives none of them."""
    drain, gate, source, _ = terminals
    channel = {drain, source}
    if not any(swing_net(net) for net in terminals):
        return None
    if model.endswith("pfet_01v8") and channel & TANK_NETS:
        return "varactor"
    if gate in TANK_NETS:
        return "pair" if channel & TANK_NETS else "buffer input"
    if any(SWITCH_NET.match(last_part(net)) for net in channel):
        return "bank switch"
    if any(TAIL_NET.match(last_part(net)) for net in channel):
        return "tail"
    return "other"


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    subcircuits = read_subcircuits(Path(os.environ["SIGNOFF_NETLIST"]).read_text())

    # DEVICES AND NETS
    devices = []
    nets = set()
    for instance, cell, ports in CELLS:
        if cell not in subcircuits:
            sys.exit(f"{cell} is missing from the netlist")
        found, found_nets = flatten(subcircuits, cell, instance, ports)
        devices.extend(found)
        nets.update(found_nets)
    kinds = {name: kind_of(model, terminals) for name, model, terminals in devices}
    missing = [kind for kind in KINDS if kind not in kinds.values()]
    if missing:
        sys.exit(f"no swing-driven device found of kind: {', '.join(missing)}")
    touched = {net for name, _, terminals in devices if kinds[name] in ("pair", "varactor") for net in terminals}
    if not CORE_TANK_NETS <= touched:
        sys.exit(f"no pair or varactor on {', '.join(sorted(CORE_TANK_NETS - touched))}")
    rail_nets = sorted(net for net in nets if net != "0" and not swing_net(net))
    nodes = sorted(nets - {"0"} | {"vdd"})
    print(f"{len(devices)} MOS devices, {sum(kind is not None for kind in kinds.values())} driven by the swing, "
          f"{len(rail_nets)} other nodes")

    # SIMULATIONS
    swing = (0.0, "")
    static = (0.0, "")
    varactor = (0.0, "")
    switch_low = (None, "")
    beyond_rails = {}
    for band in ("low", "high"):
        for code in CODES:
            for tune in vtune_range(vdd):
                where = f"{band} band, code {code}, VTUNE {tune:.2f} V"
                circuit = header() + oscillator("", band, code, tune=tune)
                wave = work / f"stress_{band}_{code}_{tune:.2f}.txt"
                run(DECK.format(circuit=circuit, nodes=" ".join(nodes), out=wave), work / f"stress_{band}_{code}.sp", wave)
                time, columns = measure.read_wrdata(wave, len(nodes), single_scale=True)
                # the whole record counts, start-up included, since an overshoot there stresses as much
                voltage = dict(zip(nodes, columns))
                voltage["0"] = np.zeros_like(time)

                for name, _, terminals in devices:
                    kind = kinds[name]
                    for first, second, one, other in TERMINAL_PAIRS:
                        across = float(np.max(np.abs(voltage[terminals[one]] - voltage[terminals[other]])))
                        label = f"{name} ({kind or 'static'}) {first}-{second}, {where}"
                        if across > static[0]:
                            static = (across, label)
                        if kind is not None and across > swing[0]:
                            swing = (across, label)
                        if kind == "varactor" and across > varactor[0]:
                            varactor = (across, label)
                    if kind == "bank switch":
                        for node in (terminals[0], terminals[2]):
                            low = float(np.min(voltage[node]))
                            if switch_low[0] is None or low < switch_low[0]:
                                switch_low = (low, f"{node} of {name}, {where}")

                rail = voltage["vdd"]
                for net in rail_nets:
                    beyond = float(max(np.max(voltage[net] - rail), np.max(-voltage[net])))
                    if beyond > beyond_rails.get(net, (0.0, ""))[0]:
                        beyond_rails[net] = (beyond, where)

    # FIGURES
    excursion = max(((value, f"{net}, {where}") for net, (value, where) in beyond_rails.items()), default=(0.0, ""))
    for net, (value, where) in sorted(beyond_rails.items()):
        if value > RAIL_TOLERANCE_V:
            print(f"beyond a rail by more than {RAIL_TOLERANCE_V * 1e3:.0f} mV: {net} by {value * 1e3:.2f} mV, {where}")
    print(f"worst swing-driven device: {swing[0]:.4f} V, {swing[1]}")
    print(f"worst device of all, static gates included: {static[0]:.4f} V, {static[1]}")
    print(f"worst varactor: {varactor[1]}")
    print(f"lowest bank switch node: {switch_low[1]}")
    print(f"worst other node: {excursion[1] or 'none beyond either rail'}")
    print(f"swing_max_v = {swing[0]:.4f}")
    print(f"rail_excursion_v = {excursion[0]:.5f}")
    print(f"varactor_max_v = {varactor[0]:.4f}")
    print(f"switch_node_min_v = {switch_low[0]:.4f}")


if __name__ == "__main__":
    main()
