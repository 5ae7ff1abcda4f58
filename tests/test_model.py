import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from fintank import measure, model

ROOT = Path(__file__).resolve().parent.parent
TRANSFORMER = ROOT / "ip" / "fintank_transformer.spice"
LEADS = ROOT / "ip" / "fintank_leads.spice"

# differential capacitance on each winding, near codes 0, 8 and 15 with the secondary's step in ratio
CAPACITANCES = ((0.95e-12, 1.10e-12), (1.30e-12, 1.49e-12), (1.62e-12, 1.86e-12))


def passive_tank(primary_f, secondary_f, conductance=0.0, leads=None):
    transformer = model.read_transformer(TRANSFORMER, leads=leads)
    return model.Tank(transformer, model.PortLoad(capacitance=primary_f, conductance=conductance),
                      model.PortLoad(capacitance=secondary_f, conductance=conductance))


def ac_zero_phase(tmp_path, primary_f, secondary_f, port, near_hz, conductance=0.0, leads=False):
    """Zero-phase frequency of the port impedance from an ngspice .ac of the transformer, its leads if asked, and ideal loads."""
    plus, minus = ("p1p", "p1n") if port == 1 else ("s2p", "s2n")
    resistor = f"rg1 p1p p1n {1 / conductance}\nrg2 s2p s2n {1 / conductance}" if conductance else ""
    if leads:
        wiring = f".include {LEADS}\nxt t1p t1n t2p t2n vdd fintank_transformer\nxl t1p t1n t2p t2n p1p p1n s2p s2n fintank_leads"
    else:
        wiring = "xt p1p p1n s2p s2n vdd fintank_transformer"
    out = tmp_path / f"zero_phase_{port}.txt"
    deck = f"""passive tank
.include {TRANSFORMER}
{wiring}
vdd vdd 0 0
c1 p1p p1n {primary_f}
c2 s2p s2n {secondary_f}
{resistor}
iin {minus} {plus} dc 0 ac 1
.control
ac lin 4001 {0.98 * near_hz} {1.02 * near_hz}
let phase = cph(v({plus})-v({minus}))
wrdata {out} phase
.endc
.end
"""
    path = tmp_path / f"zero_phase_{port}.sp"
    path.write_text(deck)
    subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, check=True, cwd=tmp_path)
    data = np.loadtxt(out)
    frequency, phase = data[:, 0], data[:, 1]
    # a parallel resonance: the impedance's phase falls through zero
    index = np.nonzero((phase[:-1] > 0) & (phase[1:] <= 0))[0]
    assert index.size == 1, f"{index.size} zero-phase points near {near_hz / 1e9:.3f} GHz"
    number = index[0]
    return frequency[number] - phase[number] * (frequency[number + 1] - frequency[number]) / (phase[number + 1] - phase[number])


@pytest.mark.parametrize("primary_f, secondary_f", CAPACITANCES)
def test_modes_agree_with_passive_ac(tmp_path, primary_f, secondary_f):
    tank = passive_tank(primary_f, secondary_f)
    for band in ("high", "low"):
        predicted = tank.mode(band).frequency_hz
        simulated = ac_zero_phase(tmp_path, primary_f, secondary_f, model.BANDS[band], predicted)
        assert predicted == pytest.approx(simulated, rel=1e-3)


def test_modes_with_shunt_loss_agree_with_passive_ac(tmp_path):
    tank = passive_tank(1.30e-12, 1.49e-12, conductance=1e-3)
    for band in ("high", "low"):
        predicted = tank.mode(band).frequency_hz
        simulated = ac_zero_phase(tmp_path, 1.30e-12, 1.49e-12, model.BANDS[band], predicted, conductance=1e-3)
        assert predicted == pytest.approx(simulated, rel=1e-3)


@pytest.mark.parametrize("primary_f, secondary_f", CAPACITANCES)
def test_modes_with_leads_agree_with_passive_ac(tmp_path, primary_f, secondary_f):
    tank = passive_tank(primary_f, secondary_f, conductance=1e-3, leads=LEADS)
    bare = passive_tank(primary_f, secondary_f, conductance=1e-3)
    for band in ("high", "low"):
        predicted = tank.mode(band).frequency_hz
        simulated = ac_zero_phase(tmp_path, primary_f, secondary_f, model.BANDS[band], predicted, conductance=1e-3,
                                  leads=True)
        assert predicted == pytest.approx(simulated, rel=1e-4)
        # the leads add to each winding and not to the mutual inductance, so both modes fall
        assert predicted < bare.mode(band).frequency_hz


def test_leads_add_in_series_with_each_winding():
    omega = 2 * math.pi * 1e8
    bare = model.read_transformer(TRANSFORMER).z(omega)
    wired = model.read_transformer(TRANSFORMER, leads=LEADS).z(omega)
    leads = model.read_network(LEADS, "fintank_leads", {pin: pin for pin in
                                                        ("p1p", "p1n", "s2p", "s2n", "c1p", "c1n", "c2p", "c2n")})
    series = {(a, b): henry for _, a, b, henry in leads.inductors}
    resistance = {a: ohm for a, b, ohm in leads.resistors}
    assert len(series) == 4 and len(resistance) == 4
    for port, (plus, minus) in enumerate((("p1p", "p1n"), ("s2p", "s2n"))):
        added = sum(henry for (a, b), henry in series.items() if b in (f"c{port + 1}p", f"c{port + 1}n"))
        assert (wired[port, port] - bare[port, port]).imag / omega == pytest.approx(added, rel=1e-6)
        assert (wired[port, port] - bare[port, port]).real == pytest.approx(resistance[plus] + resistance[minus], rel=1e-6)
    assert wired[0, 1] == pytest.approx(bare[0, 1], rel=1e-9)


def lossless_transformer():
    transformer = model.read_transformer(TRANSFORMER)
    # the series resistors become near shorts and the shunt resistors go
    return model.Transformer(nodes=transformer.nodes, inductors=transformer.inductors, couplings=transformer.couplings,
                             resistors=[(a, b, 1e-9) for a, b, ohm in transformer.resistors if ohm < 100])


def test_lossless_tank_matches_coupled_resonators():
    l1, l2, k = 2.5e-9, 3.125e-9, 0.35
    for primary_f, secondary_f in CAPACITANCES:
        tank = model.Tank(lossless_transformer(), model.PortLoad(capacitance=primary_f),
                          model.PortLoad(capacitance=secondary_f))
        low, high = model.coupled_resonator_frequencies(l1, primary_f, l2, secondary_f, k)
        assert tank.mode("high").frequency_hz == pytest.approx(high, rel=1e-5)
        assert tank.mode("low").frequency_hz == pytest.approx(low, rel=1e-5)


def test_coupled_resonators_of_the_band_plan():
    # self-resonances of 2.842 and 2.393 GHz with k = 0.35 give 2.2 and 3.3 GHz
    l1 = l2 = 1e-9
    c1 = 1 / ((2 * math.pi * 2.842e9) ** 2 * l1)
    c2 = 1 / ((2 * math.pi * 2.393e9) ** 2 * l2)
    low, high = model.coupled_resonator_frequencies(l1, c1, l2, c2, 0.35)
    assert low == pytest.approx(2.2e9, rel=2e-3)
    assert high == pytest.approx(3.3e9, rel=2e-3)
    assert low < high


def test_transformer_two_port_of_the_netlist():
    omega = 2 * math.pi * 3.3e9
    z = model.read_transformer(TRANSFORMER).z(omega)
    l1, l2 = z[0, 0].imag / omega, z[1, 1].imag / omega
    assert l1 == pytest.approx(2.5e-9, rel=2e-2)
    assert l2 / l1 == pytest.approx(1.25, rel=1e-2)
    assert z[0, 1] == pytest.approx(z[1, 0])
    assert z[0, 1].imag / omega / math.sqrt(l1 * l2) == pytest.approx(0.35, rel=2e-2)


def test_garbled_transformer_is_refused(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt fintank_transformer P1P P1N S2P S2N VDD\nlpa P1P pa\n.ends\n")
    with pytest.raises(ValueError):
        model.read_transformer(path)
    path.write_text("* no subcircuit\n")
    with pytest.raises(ValueError):
        model.read_transformer(path)


def test_amplitude_follows_the_conductance():
    wanted = model.Mode("high", 3.3e9, 4e-3, 8.0, 0j)
    assert model.amplitude(2e-3, wanted) == pytest.approx(0.5)


def ringdown_decay(tmp_path, primary_f, secondary_f, conductance, offered, frequency_hz):
    """Decay in dB/ns of the tone at frequency_hz on the secondary after a kick, from an ngspice transient
    of the transformer with ideal loads and a conductance `offered` across the primary."""
    out = tmp_path / "ringdown.txt"
    deck = f"""ringdown
.include {TRANSFORMER}
xt p1p p1n s2p s2n vdd fintank_transformer
vdd vdd 0 0
c1 p1p p1n {primary_f}
c2 s2p s2n {secondary_f}
rg1 p1p p1n {1 / conductance}
rg2 s2p s2n {1 / conductance}
gpair p1p p1n p1p p1n {offered}
ikick s2n s2p pwl(0 0 10p 1m 20p 0)
.control
tran 0.5p 16n 0 0.5p
linearize v(s2p) v(s2n)
wrdata {out} v(s2p)-v(s2n)
.endc
.end
"""
    path = tmp_path / "ringdown.sp"
    path.write_text(deck)
    subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, check=True, cwd=tmp_path)
    data = np.loadtxt(out)
    time, signal = data[:, 0], data[:, 1]
    early = abs(measure.fundamental(time, signal, frequency_hz, start=3e-9, stop=7e-9))
    late = abs(measure.fundamental(time, signal, frequency_hz, start=11e-9, stop=15e-9))
    return 20 * math.log10(early / late) / 8.0


def test_other_mode_decay_against_a_ringdown(tmp_path):
    # the high band's pair at full swing offers the low mode half of the high mode's loss, with a
    # minus sign, across the primary
    primary_f, secondary_f = CAPACITANCES[1]
    conductance = 2e-3
    tank = passive_tank(primary_f, secondary_f, conductance=conductance)
    wanted = tank.mode("high")
    other, decay = model.other_mode_decay(tank, "high")
    assert other.band == "low" and other.frequency_hz < wanted.frequency_hz / 1.4
    assert decay > 0
    simulated = ringdown_decay(tmp_path, primary_f, secondary_f, conductance, -wanted.conductance / 2,
                               other.frequency_hz)
    assert decay == pytest.approx(simulated, rel=0.05)


def test_other_mode_that_grows_has_a_negative_decay():
    # a secondary that gains more than the primary's net loss, as a second pair would, lets the low
    # mode grow beside the high band
    primary_f, secondary_f = CAPACITANCES[1]
    transformer = model.read_transformer(TRANSFORMER)
    tank = model.Tank(transformer, model.PortLoad(capacitance=primary_f, conductance=2e-3),
                      model.PortLoad(capacitance=secondary_f, conductance=-3e-3))
    other, decay = model.other_mode_decay(tank, "high")
    assert other.conductance < 0
    assert decay < 0


def test_tone_ratio_from_the_decay():
    assert model.decay_tone_ratio_db(2.0, 50e-9, 100e-9) == pytest.approx(100.0)
    with pytest.raises(ValueError):
        model.decay_tone_ratio_db(2.0, 50e-9, 40e-9)
