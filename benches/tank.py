import math
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from fintank import measure, model  # noqa: E402
from oscillator import control_lines, header, run  # noqa: E402

CODES = range(16)
AC_START_HZ = 1.2e9
AC_STOP_HZ = 5.0e9
AC_POINTS = 39
TRANSFORMER = ROOT / "ip" / "fintank_transformer.spice"
LEADS = ROOT / "ip" / "fintank_leads.spice"
SOURCE_OHM = 5.0

# Both tails off, VTUNE at VCAL through the loop filter's 1 kohm, and each tank node fed from VDD by a
# choke so that the ports see the core alone. A unit current into each port in turn gives its admittance.
CORE_AC = """core port admittance
{header}
xbias vdd 0 iref en band tp2 tp1 tp0 ts2 ts1 ts0 vbp vbs vbb vbd vcal fintank_bias
iref vdd iref 100u
xcore vdd 0 p1p p1n s2p s2n vbp vbs d3 d2 d1 d0 vtune fintank_core
cfilter vcal 0 10p
rfilter vcal vtune 1k
lfeed1p vdd p1p 1m
lfeed1n vdd p1n 1m
lfeed2p vdd s2p 1m
lfeed2n vdd s2n 1m
iport1 p1n p1p dc 0 ac 1
iport2 s2n s2p dc 0 ac 0
{controls}
.control
set num_threads=1
op
echo "vcal_v = $&v(vcal)" > {vcal_out}
{sweeps}
.endc
.end
"""

SWEEP = """alter vd3 dc={d3}
alter vd2 dc={d2}
alter vd1 dc={d1}
alter vd0 dc={d0}
alter @iport1[acmag]={port1}
alter @iport2[acmag]={port2}
ac lin {points} {start} {stop}
let zr = real(v({plus})-v({minus}))
let zi = imag(v({plus})-v({minus}))
wrdata {out} zr zi
destroy all
"""

# The band's pair running, its tail on, the buffer with its next-stage load, and both ports driven by
# sines of the mode's swing and phase through 5 ohm. Zero-volt sources split off the buffer's current.
# The chokes above and these sources are measuring fixtures on the core's ports, where the leads and the
# transformer sit in the product. The buffer hangs on the core's nodes here and on the winding pins in the
# product. The swings at the two ends of a lead differ by 1 to 4%, which moves the buffer's 30 fF by under 1.5 fF.
DRIVEN = """driven pair and buffer
{header}
xbias vdd 0 iref en band tp2 tp1 tp0 ts2 ts1 ts0 vbp vbs vbb vbd vcal fintank_bias
iref vdd iref 100u
xcore vdd 0 p1p p1n s2p s2n vbp vbs d3 d2 d1 d0 vtune fintank_core
vbufferp p1p p1p_buffer 0
vbuffern p1n p1n_buffer 0
xbuffer vdd 0 p1p_buffer p1n_buffer vbb ckp ckn fintank_buffer
cckp ckp 0 130f
cckn ckn 0 130f
cfilter vcal 0 10p
rfilter vcal vtune 1k
vdrive1p drive1p 0 sin({{vdd}} {half1} {frequency} 0 0 {phase1})
vdrive1n drive1n 0 sin({{vdd}} {half1} {frequency} 0 0 {phase1_opposite})
vdrive2p drive2p 0 sin({{vdd}} {half2} {frequency} 0 0 {phase2})
vdrive2n drive2n 0 sin({{vdd}} {half2} {frequency} 0 0 {phase2_opposite})
rdrive1p drive1p p1p {source}
rdrive1n drive1n p1n {source}
rdrive2p drive2p s2p {source}
rdrive2n drive2n s2n {source}
{controls}
.control
set num_threads=1
save p1p p1n s2p s2n drive1p drive1n drive2p drive2n vbufferp#branch vbuffern#branch
tran 1p {stop} 0 1p
linearize
let v1 = v(p1p)-v(p1n)
let v2 = v(s2p)-v(s2n)
let i1p = (v(drive1p)-v(p1p))/{source}
let i1n = (v(drive1n)-v(p1n))/{source}
let i2p = (v(drive2p)-v(s2p))/{source}
let i2n = (v(drive2n)-v(s2n))/{source}
let ibp = i(vbufferp)
let ibn = i(vbuffern)
wrdata {out} v1 v2 i1p i1n i2p i2n ibp ibn
.endc
.end
"""


def core_admittance(work, vdd):
    """Each port's admittance table at every code with both tails off, and VCAL: ({code: (Y1, Y2)}, frequencies, vcal)."""
    sweeps = []
    files = {}
    for code in CODES:
        levels = {f"d{bit}": vdd if code >> bit & 1 else 0 for bit in range(4)}
        for port, (plus, minus) in ((1, ("p1p", "p1n")), (2, ("s2p", "s2n"))):
            out = work / f"ac_code{code}_port{port}.txt"
            files[code, port] = out
            sweeps.append(SWEEP.format(**levels, port1=int(port == 1), port2=int(port == 2), points=AC_POINTS,
                                       start=AC_START_HZ, stop=AC_STOP_HZ, plus=plus, minus=minus, out=out))
    vcal_out = work / "vcal.txt"
    deck = CORE_AC.format(header=header(), controls=control_lines("", "low", 0, enable=False), vcal_out=vcal_out,
                          sweeps="".join(sweeps))
    run(deck, work / "core_ac.sp", files[15, 2])
    vcal = read_figure(vcal_out, "vcal_v")
    tables = {}
    frequency = None
    for code in CODES:
        pair = []
        for port in (1, 2):
            frequency, (real, imaginary) = measure.read_wrdata(files[code, port], 2)
            pair.append(1 / (real + 1j * imaginary))
        tables[code] = tuple(pair)
    return tables, frequency, vcal


def read_figure(path, name):
    for line in Path(path).read_text().splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] == name:
            return float(words[1])
    raise ValueError(f"no {name} in {path}")


def tank_at(code, tables, frequency, transformer, added=None):
    """The tank at one code: transformer, the core's tails-off admittance and whatever the running blocks add."""
    primary_table, secondary_table = tables[code]
    added = added or {}
    primary = model.PortLoad(frequency, primary_table, *added.get(1, (0.0, 0.0)))
    secondary = model.PortLoad(frequency, secondary_table, *added.get(2, (0.0, 0.0)))
    return model.Tank(transformer, primary, secondary)


def driven(work, name, band, code, frequency, swing, ratio):
    """Fundamental admittances of the running core and of the buffer, and the tail current, from one driven run.

    swing is the active port's differential peak; ratio is the far port's voltage over it.
    """
    active = model.BANDS[band]
    peaks = {active: swing, 3 - active: swing * abs(ratio)}
    phases = {active: 0.0, 3 - active: math.degrees(np.angle(ratio))}
    period = 1 / frequency
    stop = 12e-9 + 20 * period
    out = work / f"driven_{name}.txt"
    deck = DRIVEN.format(header=header(), controls=control_lines("", band, code, enable=True), frequency=f"{frequency:.6g}",
                         half1=f"{peaks[1] / 2:.6g}", half2=f"{peaks[2] / 2:.6g}",
                         phase1=f"{phases[1]:.4f}", phase1_opposite=f"{phases[1] + 180:.4f}",
                         phase2=f"{phases[2]:.4f}", phase2_opposite=f"{phases[2] + 180:.4f}",
                         source=SOURCE_OHM, stop=f"{stop:.6g}", out=out)
    run(deck, work / f"driven_{name}.sp", out)
    time, (v1, v2, i1p, i1n, i2p, i2n, ibp, ibn) = measure.read_wrdata(out, 8)
    # the last 16 whole periods, after the bias and the tail have settled
    start = stop - 16 * period
    # linearize ends the record on the whole step nearest the deck's stop, which can lie just before it
    if stop - time[-1] > time[-1] - time[-2]:
        raise ValueError(f"the driven run ends at {time[-1] * 1e9:.4f} ns, before its stop at {stop * 1e9:.4f} ns")
    stop = min(stop, time[-1])

    def fundamental(signal):
        return measure.fundamental(time, signal, frequency, start=start, stop=stop)

    buffer_current = (fundamental(ibp) - fundamental(ibn)) / 2
    port_current = {1: (fundamental(i1p) - fundamental(i1n)) / 2, 2: (fundamental(i2p) - fundamental(i2n)) / 2}
    voltage = {1: fundamental(v1), 2: fundamental(v2)}
    core = {1: (port_current[1] - buffer_current) / voltage[1], 2: port_current[2] / voltage[2]}
    tail = {1: measure.average(time, i1p + i1n, start=start, stop=stop),
            2: measure.average(time, i2p + i2n, start=start, stop=stop)}
    return {"core": core, "buffer": buffer_current / voltage[1], "tail_a": tail[active],
            "swing": abs(voltage[active])}


def corner_tank(work):
    """The tails-off part of the model at this corner: transformer, port admittance tables and VCAL."""
    vdd = float(os.environ["SIGNOFF_VDD"])
    transformer = model.read_transformer(TRANSFORMER, leads=LEADS)
    tables, frequency, vcal = core_admittance(work, vdd)
    return {"transformer": transformer, "tables": tables, "frequency": frequency, "vcal": vcal}


def running_additions(work, tank_data, code=8, first_swing=0.8):
    """Per band, what the running pair and the buffer add to each port, and the pair's fundamental current.

    The block is driven first at a guessed swing and then at the swing that its own current gives in the
    loaded tank, each time at the mode's frequency and far-port ratio of the model as it stands.
    """
    result = {}
    for band in ("low", "high"):
        active = model.BANDS[band]
        added = {}
        swing = first_swing
        for attempt in range(2):
            tank = tank_at(code, tank_data["tables"], tank_data["frequency"], tank_data["transformer"], added)
            mode = tank.mode(band)
            block = driven(work, f"{band}{attempt}", band, code, mode.frequency_hz, swing, mode.voltage_ratio)
            omega = 2 * math.pi * mode.frequency_hz
            off = {port: tank_data_admittance(tank_data, code, port, mode.frequency_hz) for port in (1, 2)}
            change = {port: block["core"][port] - off[port] for port in (1, 2)}
            # the active pair's conductance is the negative resistance, not part of the passive tank
            added = {active: (change[active].imag / omega, 0.0),
                     3 - active: (change[3 - active].imag / omega, change[3 - active].real)}
            buffer = block["buffer"]
            capacitance, conductance = added[1]
            added[1] = (capacitance + buffer.imag / omega, conductance + buffer.real)
            # in-phase current of the pair against its own port voltage, which feeds the tank
            pair_current = -change[active].real * block["swing"]
            loaded = tank_at(code, tank_data["tables"], tank_data["frequency"], tank_data["transformer"], added)
            swing = model.amplitude(pair_current, loaded.mode(band))
        result[band] = {"added": added, "pair_current_a": pair_current, "tail_a": block["tail_a"],
                        "drive_swing_v": block["swing"], "swing_v": swing, "frequency_hz": mode.frequency_hz}
    return result


def tank_data_admittance(tank_data, code, port, frequency):
    table = tank_data["tables"][code][port - 1]
    return model.PortLoad(tank_data["frequency"], table)(2 * math.pi * frequency)
