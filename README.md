# fintank

fintank is a two-band LC clock oscillator in SKY130 for the clock-generation PLL of an accelerator
chip. One transformer forms a fourth-order tank with a low mode at 2.0 to 2.4 GHz and a high mode at
3.0 to 3.6 GHz. The band is chosen by which cross-coupled pair is biased: the pair on the primary
selects the high mode and the pair on the secondary the low mode, so no switch sits in series with a
winding. Each winding carries a 4-bit binary MIM bank and a pfet varactor on VTUNE. A CML buffer
drives the clock pins, and a CML divide-by-16 with a CMOS converter feeds the counter that the
calibration logic uses at start-up. The tank follows the dual-coupled start-up analysis of X. Yu,
*Design of reconfigurable multi-mode RF circuits* (PhD dissertation, Iowa State University, 2013),
chapter 5.

```
 IREF EN BAND TP[2:0] TS[2:0]        D[3:0] VTUNE
   |   |   |     |       |              |     |
 +-v---v---v-----v-------v-+  VBP,VBS  +v-----v---------------------+
 | fintank_bias            |---------->| fintank_core               |
 +-------------------------+           | primary pair and tail      |
    | VBB    | VBD    | VCAL --> PLL   | secondary pair and tail    |
    |        |        |   loop filter  | two banks, two varactors   |
    |        |                         +--+-------------+-----------+
    |        |                        P1P,P1N        S2P,S2N
    |        |                            fintank_transformer (model)
    v        |                            |
 +----------------+  OUTP,OUTN            |
 | fintank_buffer |<------ P1P,P1N -------+
 +----------------+----------------------------------> CKP,CKN clock out
          |      v
          |  +----------------------------+  DIV   +-----------------------------+
          +->| fintank_divider (/16, C2C) |------->| fintank_cal (rtl/)          |--> EN, BAND, D[3:0],
             +----------------------------+        | window counter, REF 50 MHz  |    CAL_BUSY, CAL_DONE,
                                                   +-----------------------------+    CAL_FAIL
```

## Drawn core

The core (both pairs and tails, both banks, both varactors, the fixed MIMs and the code-line
decoupling) is drawn by `layout/fintank_core.tcl`, one Magic script that places the kit's device
generators and joins them with straight wires. The winding pins sit on metal 5 at the top edge,
which faces the transformer. The two windings are drawn side by side, the primary on the left and
the secondary on the right, and each is mirrored about its own axis with its P side to the left.
Every capacitor of a winding sits behind its pins under two wide metal 5 sheets, one for P and one
for N. The varactors lie beside the pins, each in its own n-well on its tank node inside a substrate
ring, with their gates on one 4.2 um metal 3 VTUNE strap along the top. The fixed capacitance is two
MIMs in anti-parallel across the winding just behind the pins. The bank follows, one bit a row, built
from one MIM unit and mirrored, with its switch, feeds and substrate tap on the axis. The pair sits
beneath its bank in ABBA halves with a dummy at each end and its tail in the same substrate ring.
The code and bias lines of each bank run on metal 4 along its axis and reach the control tracks
below the pairs, which join both windings to the bit bias dividers, the code-line decoupling and
the control pins at the bottom edge. Each tail returns on two metal 4 straps to a metal 3 VSS bus,
and two straps take both tails to the VSS pins. The core measures 312.6 by 173.0 um, 54080 um2 in
signoff's area figure (development run of `signoff run signoff/core.toml`). The series resistance
and inductance of the tank wiring, which extraction leaves out, are in `ip/fintank_leads.spice`
(design notes, Lead model).

![Drawn core](doc/img/fintank_core_layout.png)

Pin positions are in um from the core's lower left corner.

| Pin | Metal | Edge | Position | Function |
|---|---|---|---|---|
| P1P, P1N | metal 5 | top | x 58.2 to 70.2 and 79.4 to 91.4 | Primary winding |
| S2P, S2N | metal 5 | top | x 217.2 to 229.2 and 238.4 to 250.4 | Secondary winding |
| VTUNE | metal 4 | bottom | x 151.4 to 153.0 | Varactor gates |
| VSS | metal 4 | bottom | x 154.6 to 157.2 and 166.4 to 169.0 | Ground, one pin on each VSS strap |
| VBP | metal 4 | bottom | x 157.6 to 158.0 | Primary tail gate from the bias cell |
| D3 to D0 | metal 4 | bottom | x 158.4 to 161.2, 0.8 um apart | Bank code |
| VBS | metal 4 | bottom | x 165.6 to 166.0 | Secondary tail gate from the bias cell |
| VDD | metal 4 | bottom | x 186.0 to 186.6 | Supply of the bit bias dividers |

`make layout` writes `build/layout/fintank_core.gds`. `make extract` has signoff extract it and
merges each MOS's parallel fingers (`tools/merge_fingers.py`), which keeps every extracted
capacitor and made run_high about four times faster at tt in development runs (see the design
notes). signoff matches the merged netlist against the schematic in every run. `signoff/core.toml` judges DRC, LVS and the start-up row on
the core alone from signoff's own extraction.

## Model and calibration

`fintank/model.py` finds each band at the zero phase of the admittance at its own pair's port,
from the transformer's full two-port with its series and shunt loss, the core's leads in series
with each winding, and a measured load on each port. The transformer and the leads come from their
netlists. Each port's load is the extracted core's admittance
at all 16 codes with both tails off and VTUNE at VCAL (one `.ac`), plus what the running pair and
the buffer add, taken from the fundamental of a block run at code 8 driven at the model's own swing
and frequency. The same parameters give the swing of the current-limited pair, the other mode's
envelope decay once the wanted mode runs at full swing, and the Leeson estimate. `benches/tank.py` makes these block runs at each corner for
the model, code-step and calibration benches. `tests/test_model.py` checks the model against an
ngspice `.ac` of the transformer, with and without the leads, and ideal capacitors, and against the
closed-form coupled-resonator frequencies.

`rtl/fintank_cal.sv` is the calibration logic. It picks the band from TARGET, binary-searches the
code, keeps the closer of two neighbouring codes, and quenches the oscillator for every new
setting. It counts DIV through a divide-by-4 prescaler (`rtl/fintank_prescaler.sv`), so that a
divider running by itself with a dead tank counts above the range and fails, and it refuses a count
on the wrong side of 2.7 GHz for its band. The calibration bench runs it in Icarus around each corner's model table for every 5 MHz
target in both bands. `flow/run.py` takes it through the stock OpenROAD flow for sky130hd.
`doc/datasheet.md` has the pins, the calibration sequence, every row with its source and the plots.

## Results

Every figure below comes from one run of `.ci/run` in a clean clone at commit fbd532f with an
empty HOME, whose sign-off step is `signoff run` on `signoff/fintank.toml` and
`signoff/core.toml`. The core is simulated from its extracted layout: the whole-circuit benches and
the model's block runs use `make extract`'s netlist with merged fingers, and the core's own row uses
signoff's extraction as it stands. Extraction is capacitance only, so every bench that holds the
core and the transformer also holds the lead model of the core's tank wiring between them, and the
four lead rows come from that model, which is a hand calculation from the drawn geometry (design
notes, Lead model). The bias cell, the buffer and the divider are simulated from their schematics,
and the transformer rows come from the lumped transformer model alone. The Source column says which,
and whether a figure comes from the model. signoff words a row as met on the schematic whenever any
block in its bench is still a schematic, so that word covers the extracted core too. Each row gives
the worst over tt, ss_cold and ff_hot, or over the six fixed-seed mismatch samples where the row
asks for them, and names the bench figure behind it. The table was written by
`tools/results_table.py` from the run's `spec/table.md` files.

Phase noise is a Leeson estimate, not a periodic noise analysis. Its white part takes the noise
factor from `.noise` at the balanced bias point, referred to the tank's whole loss, with the tail's
term of Rael and Abidi added. Its 1/f^3 part is the tail current's slow noise, from a low-frequency
`.noise` of the tail and the bias cell, turned into frequency noise by the oscillator's pushing,
which the bench measures with a test current in the tail (design notes, Phase-noise estimate).
The pushing is the mean of two windows, 160 to 210 ns and 210 to 260 ns after the kick, in which
the amplitude and VCAL have settled. Read over 45 to 70 ns, while VCAL still drifts, it came out
about 9% high.

`signoff/core.toml` ends in `SIGNOFF PASS`, with zero DRC errors in the KLayout deck and in Magic's
full rules, an LVS match, and the layout fault caught by LVS. `signoff/fintank.toml` ends in
`SIGNOFF PASS`, with the parts of the specification not built yet listed in `signoff/pending` under
keys that no check uses. It meets every locked row at every corner and in mismatch, the stretch row
included, and it catches its four planted faults: a divider latch of the wrong polarity, bits 1 and
2 of the secondary bank swapped in schematic and layout alike, BAND changed in the cycle in which EN
rises, and the bias cell's band decode crossed, which only the wrong-band row catches. Each tail
gate is joined to a low-pass of about 8 kHz once the bias cell's fast path has charged it
(design notes, Filtered tail bias), so the bias cell's share of the tail current's noise at 1 MHz is
43.03 pA/rtHz at worst, against 67. The hand-over benches hold the amplitude row through that
hand-over, about 2 us after EN, in both bands from a long EN low and after a band change. The
amplitude settles within 10% in 18.65 ns at worst and moves by at most 4.37% at the hand-over
(high band, ss_cold). The phase noise is -116.00 dBc/Hz in the low band and -113.03
dBc/Hz in the high band at worst, against -108, and the low band's stretch row reads -116.70 dBc/Hz
at tt, against -115.

The other mode's tone in the run benches is the largest peak within 5% of the model's other mode.
In run_low and run_high it is a tone about 110 dB down and 20 to 30 dB above the FFT's floor, far
above what the model's decay of the other mode leaves, so we take it to be a spur of the simulation
(design notes, Counter and measurement). The band switch bench finds no tone above the floor, and
its figure is a bound (`reject_bound = 1`), at least 104.54 dB. A tank that never starts leaves the
divider running by itself at 364 to 493 MHz of DIV over the corners, which the logic's prescaler
counts above the range, so the calibration fails.

| Row | Figure | Limit | Worst | Unit | Where | Status | Source |
|---|---|---|---|---|---|---|---|
| low band reaches 2.0 GHz: secondary pair on, code 15, varactor at its highest capacitance | `cover_low_bottom.freq_ghz` | at most 2 | 1.9425 | GHz | ff_hot | met on the schematic | extracted core, fingers merged; other blocks schematic |
| low band reaches 2.4 GHz: secondary pair on, code 0, varactor at its lowest capacitance | `cover_low_top.freq_ghz` | at least 2.4 | 2.4793 | GHz | ss_cold | met on the schematic | extracted core, fingers merged; other blocks schematic |
| high band reaches 3.0 GHz: primary pair on, code 15, varactor at its highest capacitance | `cover_high_bottom.freq_ghz` | at most 3 | 2.9012 | GHz | ff_hot | met on the schematic | extracted core, fingers merged; other blocks schematic |
| high band reaches 3.6 GHz: primary pair on, code 0, varactor at its lowest capacitance | `cover_high_top.freq_ghz` | at least 3.6 | 3.7344 | GHz | ss_cold | met on the schematic | extracted core, fingers merged; other blocks schematic |
| low band: amplitude within 10% of its final value 50 ns after enable, from a 1 mV differential kick | `run_low.settle_ns` | at most 50 | 18.621 | ns | ff_hot | met on the schematic | extracted core, fingers merged; other blocks schematic |
| high band: amplitude within 10% of its final value 50 ns after enable, from a 1 mV differential kick | `run_high.settle_ns` | at most 50 | 14.521 | ns | ff_hot | met on the schematic | extracted core, fingers merged; other blocks schematic |
| low band: high-mode tone below the wanted tone at the buffer output, FFT after settling | `run_low.reject_db` | at least 30 | 109.69 | dB | ss_cold | met on the schematic | extracted core, fingers merged; other blocks schematic |
| high band: low-mode tone below the wanted tone at the buffer output, FFT after settling | `run_high.reject_db` | at least 30 | 110.04 | dB | ff_hot | met on the schematic | extracted core, fingers merged; other blocks schematic |
| low band: the counter's count of divided cycles over a reference window, against the buffer frequency / 16 | `run_low.count_error` | at most 1 | 0.536 | counts | tt | met on the schematic | extracted core, fingers merged; other blocks schematic |
| high band: the counter's count of divided cycles over a reference window, against the buffer frequency / 16 | `run_high.count_error` | at most 1 | 0.421 | counts | tt | met on the schematic | extracted core, fingers merged; other blocks schematic |
| low band: the whole circuit counts its divided cycles correctly at every corner | `run_low.count_error` | at most 1 | 0.536 | counts | tt | met on the schematic | extracted core, fingers merged; other blocks schematic |
| high band: the whole circuit counts its divided cycles correctly at every corner | `run_high.count_error` | at most 1 | 0.644 | counts | ss_cold | met on the schematic | extracted core, fingers merged; other blocks schematic |
| low band: the main function in every one of 6 fixed-seed mismatch samples at the typical corner | `run_low.count_error` | at most 1 | 0.539 | counts | tt sample 6 | met on the schematic | extracted core, fingers merged; other blocks schematic |
| high band: the main function in every one of 6 fixed-seed mismatch samples at the typical corner | `run_high.count_error` | at most 1 | 0.567 | counts | tt sample 1 | met on the schematic | extracted core, fingers merged; other blocks schematic |
| low band: supply power with buffer and divider running | `run_low.power_mw` | at most 30 | 14.165 | mW | tt | met on the schematic | extracted core, fingers merged; other blocks schematic |
| high band: supply power with buffer and divider running | `run_high.power_mw` | at most 30 | 16.336 | mW | tt | met on the schematic | extracted core, fingers merged; other blocks schematic |
| low band phase noise at 1 MHz offset, Leeson estimate (not a periodic noise analysis) | `pn_low.pn_dbc` | at most -108 | -116 | dBc/Hz | ff_hot | met on the schematic | extracted core, fingers merged; other blocks schematic |
| high band phase noise at 1 MHz offset, Leeson estimate (not a periodic noise analysis) | `pn_high.pn_dbc` | at most -108 | -113.03 | dBc/Hz | ff_hot | met on the schematic | extracted core, fingers merged; other blocks schematic |
| stretch: low band phase noise at 1 MHz offset at typical, Leeson estimate | `pn_low.pn_dbc` | at most -115 | -116.7 | dBc/Hz | tt | met on the schematic (stretch) | extracted core, fingers merged; other blocks schematic |
| model frequency against the transistors, both bands, codes 0, 8 and 15, varactor at mid-range | `model.error_pct` | at most 1 | 0.3851 | % | ss_cold | met on the schematic | model against short transistor runs; extracted core, fingers merged; bias and buffer schematic |
| worst frequency error after calibration and before fine tuning, every 5 MHz target in both bands (model) | `cal.error_pct` | at most 1.5 | 1.1205 | % | tt | met on the schematic | model from block runs of the extracted core, fingers merged; logic in Icarus |
| self-checking bench of the calibration logic around the model: failed checks | `logic.failures` | at most 0 | 0 | checks | Icarus, no corner | met | logic in Icarus around the typical model table |
| reset test: outputs that are unknown after reset | `logic.unknowns` | at most 0 | 0 | outputs | Icarus, no corner | met | logic in Icarus with a fixed DIV clock, no model table |
| calibration logic after the stock OpenROAD flow: worst setup or hold slack at the slow corner, 5% derate | `flow.slack_slow_ns` | at least 0 | 0.179 | ns | ss_100C_1v60 and ss_n40C_1v60 | met | logic routed by the stock OpenROAD flow, sky130hd |
| calibration logic after the stock OpenROAD flow: worst setup or hold slack at the fast corner, 5% derate | `flow.slack_fast_ns` | at least 0 | 0.134 | ns | ff_n40C_1v95 | met | logic routed by the stock OpenROAD flow, sky130hd |
| calibration logic after the stock OpenROAD flow: routing, DRC and antenna violations | `flow.violations` | at most 0 | 0 | violations | routed design | met | logic routed by the stock OpenROAD flow, sky130hd |
| change of the low band's pushing between two windows after the amplitude and VCAL have settled, worst code, about 0.2 dB of the pushing term at the largest K (R40) | `pn_low.pushing_window_change_mhz_per_ma` | at most 0.2 | 0.0478 | MHz/mA | ff_hot | met on the schematic | extracted core, fingers merged; other blocks schematic |
| change of the high band's pushing between two windows after the amplitude and VCAL have settled, worst code, about 0.2 dB of the pushing term at the largest K (R40) | `pn_high.pushing_window_change_mhz_per_ma` | at most 0.2 | 0.0846 | MHz/mA | tt | met on the schematic | extracted core, fingers merged; other blocks schematic |
| bias cell's share of the low band's tail current noise at 1 MHz, from the tail node's .noise, worst code (R47) | `pn_low.bias_noise_pa` | at most 67 | 40.23 | pA/rtHz | ss_cold | met on the schematic | extracted core, fingers merged; other blocks schematic |
| bias cell's share of the high band's tail current noise at 1 MHz, from the tail node's .noise, worst code (R47) | `pn_high.bias_noise_pa` | at most 67 | 43.03 | pA/rtHz | ss_cold | met on the schematic | extracted core, fingers merged; other blocks schematic |
| coupling of the transformer model, below the 0.385 bound for a 1.5 mode ratio | `transformer.k` | at least 0.345, at most 0.355 | 0.35 |  | tt | met | transformer model |
| primary winding Q at 2.2 GHz, secondary open | `transformer.q1_low` | at least 9.8, at most 10.2 | 10.001 |  | tt | met | transformer model |
| primary winding Q at 3.3 GHz, secondary open | `transformer.q1_high` | at least 9.8, at most 10.2 | 10.001 |  | tt | met | transformer model |
| secondary winding Q at 2.2 GHz, primary open | `transformer.q2_low` | at least 9.8, at most 10.2 | 9.9985 |  | tt | met | transformer model |
| secondary winding Q at 3.3 GHz, primary open | `transformer.q2_high` | at least 9.8, at most 10.2 | 9.9989 |  | tt | met | transformer model |
| series inductance of the core's wiring across the primary, from the lead model of the drawn core, against the primary's 2.5 nH (R19, R32) | `transformer.lead_l1_pct` | at most 2 | 0.54633 | % | tt | met | transformer model |
| series inductance of the core's wiring across the secondary, from the lead model of the drawn core, against the secondary's 3.125 nH (R19, R32) | `transformer.lead_l2_pct` | at most 2 | 0.40492 | % | tt | met | transformer model |
| series resistance of the core's wiring across the primary, from the lead model of the drawn core, which keeps its Q at 9 or more down to 2.0 GHz (R20, R32) | `transformer.lead_r1_ohm` | at most 0.35 | 0.138 | ohm | tt | met | transformer model |
| series resistance of the core's wiring across the secondary, from the lead model of the drawn core, which keeps its Q at 9 or more down to 2.0 GHz (R20, R32) | `transformer.lead_r2_ohm` | at most 0.44 | 0.128 | ohm | tt | met | transformer model |
| divide ratio's distance from 16 at the low band's bottom (R7) | `cover_low_bottom.div_error` | at most 0.05 | 0 |  | tt | met on the schematic | extracted core, fingers merged; other blocks schematic |
| divide ratio's distance from 16 at the low band's top (R7) | `cover_low_top.div_error` | at most 0.05 | 0 |  | tt | met on the schematic | extracted core, fingers merged; other blocks schematic |
| divide ratio's distance from 16 at the high band's bottom (R7) | `cover_high_bottom.div_error` | at most 0.05 | 0 |  | tt | met on the schematic | extracted core, fingers merged; other blocks schematic |
| divide ratio's distance from 16 at the high band's top (R7) | `cover_high_top.div_error` | at most 0.05 | 0 |  | tt | met on the schematic | extracted core, fingers merged; other blocks schematic |
| low-mode tone below the high-mode tone after a quench from a running low band (R1) | `band_switch.reject_db` | at least 30 | 104.54 | dB | ss_cold | met on the schematic | extracted core, fingers merged; other blocks schematic |
| the low band's run bench found its operating point, so that its transient starts from it | `run_low.op_converged` | at least 1 | 1 |  | tt | met on the schematic | extracted core, fingers merged; other blocks schematic |
| the high band's run bench found its operating point, so that its transient starts from it | `run_high.op_converged` | at least 1 | 1 |  | tt | met on the schematic | extracted core, fingers merged; other blocks schematic |
| the low band runs below 2.7 GHz, not in the high mode, so that its FFT figures are the low band's (R24) | `run_low.wrong_band` | at most 0 | 0 |  | tt | met on the schematic | extracted core, fingers merged; other blocks schematic |
| the high band runs above 2.7 GHz, not in the low mode, so that its FFT figures are the high band's (R24) | `run_high.wrong_band` | at most 0 | 0 |  | tt | met on the schematic | extracted core, fingers merged; other blocks schematic |
| the band switch bench runs below 2.7 GHz before the quench and above it after, so that its FFT figure is the high band's (R24) | `band_switch.wrong_band` | at most 0 | 0 |  | tt | met on the schematic | extracted core, fingers merged; other blocks schematic |
| the band switch bench found its operating point, so that its transient starts from it | `band_switch.op_converged` | at least 1 | 1 |  | tt | met on the schematic | extracted core, fingers merged; other blocks schematic |
| the oscillator runs in the high band at code 8 after the quench, not in the low band (R1) | `band_switch.freq_ghz` | at least 2.9 | 3.0318 | GHz | ss_cold | met on the schematic | extracted core, fingers merged; other blocks schematic |
| low band from the operating point with EN low: amplitude within 10% of its final value from 50 ns after EN until after the bias cell's hand-over | `handover_low.settle_low_ns` | at most 50 | 18.646 | ns | ff_hot | met on the schematic | extracted core, fingers merged; other blocks schematic |
| high band after a band change from a running low band: amplitude within 10% of its final value from 50 ns after EN until after the bias cell's hand-over | `handover_low.settle_high_ns` | at most 50 | 14.779 | ns | ff_hot | met on the schematic | extracted core, fingers merged; other blocks schematic |
| high band from the operating point with EN low: amplitude within 10% of its final value from 50 ns after EN until after the bias cell's hand-over | `handover_high.settle_high_ns` | at most 50 | 14.562 | ns | ff_hot | met on the schematic | extracted core, fingers merged; other blocks schematic |
| low band after a band change from a running high band: amplitude within 10% of its final value from 50 ns after EN until after the bias cell's hand-over | `handover_high.settle_low_ns` | at most 50 | 18.339 | ns | ff_hot | met on the schematic | extracted core, fingers merged; other blocks schematic |
| the low band then the high band each run in their own mode in the hand-over bench (R24) | `handover_low.wrong_band` | at most 0 | 0 |  | tt | met on the schematic | extracted core, fingers merged; other blocks schematic |
| the high band then the low band each run in their own mode in the hand-over bench (R24) | `handover_high.wrong_band` | at most 0 | 0 |  | tt | met on the schematic | extracted core, fingers merged; other blocks schematic |
| the hand-over bench found its operating point with EN low, so that both held filters start at their leakage level | `handover_low.op_converged` | at least 1 | 1 |  | tt | met on the schematic | extracted core, fingers merged; other blocks schematic |
| the hand-over bench found its operating point with EN low, so that both held filters start at their leakage level | `handover_high.op_converged` | at least 1 | 1 |  | tt | met on the schematic | extracted core, fingers merged; other blocks schematic |
| low band: the high mode's envelope decays once the low mode runs at full swing, model, worst of codes 0, 8 and 15 (R26) | `model.low_decay_db_per_ns` | at least 0 | 9.545 | dB/ns | ss_cold | met on the schematic | model against short transistor runs; extracted core, fingers merged; bias and buffer schematic |
| high band: the low mode's envelope decays once the high mode runs at full swing, model, worst of codes 0, 8 and 15 (R26) | `model.high_decay_db_per_ns` | at least 0 | 4.402 | dB/ns | ss_cold | met on the schematic | model against short transistor runs; extracted core, fingers merged; bias and buffer schematic |
| frequency rise from VCAL to the top of VTUNE, worst of codes 0, 8 and 15 in both bands (R3) | `varactor.tune_up_pct` | at least 1.5 | 2.236 | % | ff_hot | met on the schematic | extracted core, fingers merged; other blocks schematic |
| frequency fall from VCAL to the bottom of VTUNE, worst of codes 0, 8 and 15 in both bands (R3) | `varactor.tune_down_pct` | at least 1.5 | 2.477 | % | ss_cold | met on the schematic | extracted core, fingers merged; other blocks schematic |
| VCAL's place in the varactor's C-V range (R3) | `vcal.vcal_share_pct` | at least 35, at most 65 | 62.339 | % | ff_hot | met on the schematic | schematic |
| VCAL within the PLL loop filter's range | `vcal.vcal_v` | at least 0.6, at most 1.4 | 0.61619 | V | ss_cold | met on the schematic | schematic |
| largest voltage between the gate, drain and source of any MOS that the tank swing drives (pairs, tails, bank switches, varactors, buffer inputs), gate to body and the junctions apart, both bands, codes 0 and 15, both VTUNE ends (R9, R11, R13) | `stress.swing_max_v` | at most 1.95 | 1.9082 | V | ff_hot | met on the schematic | extracted core, fingers merged; other blocks schematic |
| largest excursion beyond VSS or VDD of any other core or buffer node, within the bench's numerical tolerance (R13) | `stress.rail_excursion_v` | at most 0.005 | 0.00407 | V | ff_hot | met on the schematic | extracted core, fingers merged; other blocks schematic |
| lowest voltage on a bank switch node, above the level at which its junction conducts (R9) | `stress.switch_node_min_v` | at least -0.3 | 0.0717 | V | ff_hot | met on the schematic | extracted core, fingers merged; other blocks schematic |
| tail gate within 2% of final after EN, worst of codes 0, 4 and 7 | `bias.settle_ns` | at most 10 | 9.2881 | ns | ff_hot | met on the schematic | schematic |
| active pair's tail current at code 4 | `bias.itail_ma` | at least 4, at most 5 | 4.6877 | mA | ff_hot | met on the schematic | schematic |
| bias cell's own supply current | `bias.idd_own_ma` | at most 0.5 | 0.48176 | mA | ff_hot | met on the schematic | schematic |
| tail current against its operating-point value 40 ns after EN from an empty filter, after a quench, after a band change and after each of six quenches 5.4 us apart, 50 ns after an IREF 1 us late, and just before each quench, codes 0, 3 and 7 (R43 to R46) | `bias_filter.tail_error_pct` | at most 3 | 1.987 | % | ss_cold | met on the schematic | schematic |
| bias cell's own supply current with EN high once the filter has joined the tail gate | `bias_filter.idd_joined_ma` | at most 0.5 | 0.4647 | mA | ff_hot | met on the schematic | schematic |
| the filter bench found its operating point, so that every filter starts empty from the power-up and not from a transient op | `bias_filter.op_converged` | at least 1 | 1 |  | tt | met on the schematic | schematic |
| buffer output at 2.2 GHz into the divider and 100 fF, differential peak-to-peak | `buffer.swing_low_mvpp` | at least 400 | 810.68 | mV | ff_hot | met on the schematic | schematic |
| buffer output at 3.6 GHz into the divider and 100 fF, differential peak-to-peak | `buffer.swing_high_mvpp` | at least 400 | 773.29 | mV | ff_hot | met on the schematic | schematic |
| buffer input capacitance on each side of the primary | `buffer.cin_ff` | at most 60 | 29.432 | fF | ss_cold | met on the schematic | schematic |
| counter through d_cosim against an exact 137.5 MHz DIV | `count_smoke.count_error` | at most 1 | 0 | counts | tt | met | schematic |
| divide ratio's distance from 16 at 1.7 GHz with 400 mV peak-to-peak in (R7) | `divider.div_error_low` | at most 0.05 | 8e-06 |  | tt | met on the schematic | schematic |
| divide ratio's distance from 16 at 4.3 GHz with 400 mV peak-to-peak in (R7) | `divider.div_error_high` | at most 0.05 | 9.2381e-06 |  | ss_cold | met on the schematic | schematic |
| DIV low level from the real fourth stage (R4) | `divider.vol_v` | at most 0.1 | 0.00020074 | V | ff_hot | met on the schematic | schematic |
| DIV frequency with the divider input at rest, as with a dead tank, within the 555 MHz that the logic's prescaler is timed for (R27) | `divider.idle_mhz` | at most 555 | 492.74 | MHz | ff_hot | met on the schematic | schematic |
| DIV frequency with the divider input at rest, as with a dead tank, above the 269 MHz of a 4.3 GHz input, the top of the count range (R27) | `divider.idle_mhz` | at least 300 | 404.15 | MHz | ss_cold | met on the schematic | schematic |
| DIV high level from the real fourth stage (R4) | `divider.voh_v` | at least 1.5 | 1.6188 | V | ss_cold | met on the schematic | schematic |
| DIV duty with 1.7 GHz at the divider input (R4) | `divider.duty_low_pct` | at least 40, at most 60 | 50.653 | % | ss_cold | met on the schematic | schematic |
| DIV duty with 4.3 GHz at the divider input (R4) | `divider.duty_high_pct` | at least 40, at most 60 | 51.566 | % | ss_cold | met on the schematic | schematic |
| largest voltage across the varactor's oxide with VTUNE at either end of its range (R11) | `stress.varactor_max_v` | at most 1.95 | 1.9046 | V | ff_hot | met on the schematic | extracted core, fingers merged; other blocks schematic |
| smallest frequency step between neighbouring codes in both bands, which must be positive, from the core's capacitance at all 16 codes (R10) | `code_step.step_min_pct` | at least 0 | 1.2284 | % | ff_hot | met on the schematic | model from the extracted core's capacitance at all 16 codes, fingers merged |
| largest frequency step between neighbouring codes in both bands, so that half a step and one count stay within the calibration error (R10) | `code_step.step_max_pct` | at most 2.3 | 2.2469 | % | ss_cold | met on the schematic | model from the extracted core's capacitance at all 16 codes, fingers merged |
| smallest code step in every one of 6 fixed-seed mismatch samples at the typical corner (R10) | `code_step.step_min_pct` | at least 0 | 1.2847 | % | tt sample 1 | met on the schematic | model from the extracted core's capacitance at all 16 codes, fingers merged |
| largest code step in every one of 6 fixed-seed mismatch samples at the typical corner (R10) | `code_step.step_max_pct` | at most 2.3 | 2.1394 | % | tt sample 4 | met on the schematic | model from the extracted core's capacitance at all 16 codes, fingers merged |
| drawn core with the transformer model and its bias: tank amplitude within 10% of final 50 ns after enable from a 1 mV kick, worse of both bands | `core.settle_ns` | at most 50 | 18.482 | ns | ff_hot | met | extracted core, signoff's own netlist; bias, buffer and divider schematic |
| the core bench found its operating point, so that its transient starts from it and not from a transient op | `core.op_converged` | at least 1 | 1 |  | tt | met | extracted core, signoff's own netlist; bias, buffer and divider schematic |

### Run time

The `.ci/run` took 72 minutes on 8 cores, above the 30-minute aim, and the longest single run
was 1846 s (the low band's phase-noise bench at tt). The filtered bias cell holds about twice
the devices of the one before it, and each pushing run of the pn and model benches holds four
oscillators with their bias cells for 260 ns, so that the amplitude and VCAL settle before the two
windows. The pn benches take about 28 to 31 minutes a corner and the model bench about 22, and they have
45 and 40 minutes before signoff stops them. The hand-over benches run the whole circuit for 5 us
and take about 20 minutes a corner, with 60 minutes before signoff stops them. The table gives the
minutes of each bench in that run, as printed by `tools/run_times.py` from each run folder's wall
time. Every ngspice run is one thread on its own core, so its wall time
stands for its CPU time. The flow bench runs OpenROAD on 2 cores, so its CPU time is up to twice
its wall time. The core bench runs on signoff's own extraction with every finger apart, and all
other benches with the core run on the merged netlist.

| Configuration | Bench | Runs | CPU-minutes |
|---|---|---|---|
| fintank | pn_high | 3 | 87.6 |
| fintank | pn_low | 3 | 86.4 |
| fintank | model | 3 | 65.7 |
| fintank | handover_low | 3 | 60.5 |
| fintank | handover_high | 3 | 60.0 |
| fintank | run_high | 9 | 40.1 |
| fintank | run_low | 9 | 39.8 |
| fintank | varactor | 3 | 14.0 |
| fintank | cal | 3 | 9.1 |
| fintank | bias_filter | 3 | 8.3 |
| fintank | cover_high_top | 3 | 6.2 |
| fintank | band_switch | 3 | 6.0 |
| fintank | cover_low_top | 3 | 5.7 |
| fintank | cover_high_bottom | 3 | 5.6 |
| fintank | cover_low_bottom | 3 | 5.5 |
| fintank | flow | 1 | 4.2 |
| core | core | 3 | 3.5 |
| fintank | stress | 1 | 2.3 |
| fintank | divider | 3 | 1.7 |
| fintank | logic | 1 | 1.0 |
| fintank | code_step | 9 | 0.7 |
| fintank | bias | 3 | 0.6 |
| fintank | vcal | 3 | 0.2 |
| fintank | count_smoke | 3 | 0.0 |
| fintank | buffer | 3 | 0.0 |
| fintank | transformer | 3 | 0.0 |
| all | | 90 | 514.6 |

## Use

`make` runs the main job: the whole circuit at typical in both bands, with the counter in Icarus
through ngspice's d_cosim, then the calibration logic around the typical model. It prints
frequency, tank amplitude, count and power for each band, and the band, code and error of six
targets at the ends and middles of both bands. `make check` builds the counter and the drawn core,
runs the pytest and Icarus tests, and then `signoff run` on every configuration in `signoff/`.
`make flow` runs the OpenROAD flow on the calibration logic alone. `make gmid` regenerates the
gm/ID tables in `doc/gmid/` from which the devices are sized. `make layout-png` redraws the plot of
the core, and `make datasheet-plots` redraws the datasheet's plots from the run folders of a
`signoff run` on `signoff/fintank.toml`.

`make crossings` runs the shortest bench of each block at four corners outside CI (ss at 110 C and
1.62 V, ff at 110 C and 1.62 V, ss with cap low and ff with cap high) and writes the figures and
signoff's verdicts to `doc/crossings.md`, and it also runs the filtered-bias bench and both
phase-noise benches there. Its last run, at 4dc826b on the compact core with its leads and the
unfiltered bias cell, met every row at all four crossings and took 15.4 minutes with two
simulations side by side. It has not been run on the filtered bias cell, whose phase-noise benches
take about half an hour a corner.

The project needs these tools on the machine: ngspice 45 (with d_cosim and the Icarus shim), Icarus
Verilog 13 (Icarus 12 cannot compile the table oscillator of the logic benches), Magic, netgen, KLayout, Yosys, OpenROAD with its flow scripts at `$FLOW_HOME`, Python 3 with numpy, matplotlib and pytest, the SKY130 PDK at
`$PDK_ROOT`, and `signoff`, the sign-off tool. `signoff run` holds every figure to the limits in
`signoff/fintank.limits.toml` and `signoff/core.limits.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed stands
in `signoff/pending` with its reason.

## Repository

| Folder | Contents |
|---|---|
| `ip/` | One block a file as a SPICE subcircuit, the transformer model, the lead model of the core's tank wiring and the top level `fintank` |
| `benches/` | ngspice decks, their post scripts and the command benches |
| `rtl/` | The calibration logic, its DIV prescaler, the window counter and its d_cosim probe in SystemVerilog |
| `flow/` | The script that runs the stock OpenROAD flow on the calibration logic, its design config and constraints |
| `fintank/` | The tank model, and measurement code: frequency, tone ratio, settling, levels, fundamental and the Leeson estimate |
| `tests/` | pytest tests, the Icarus benches of the counter and the calibration logic, planted faults and test inputs |
| `signoff/` | The configuration, the locked limits and the pending list |
| `layout/` | The Magic script that draws the core |
| `crossings/` | The configuration of the four crossings, run outside CI |
| `doc/` | Datasheet, design review table, design notes, crossings, gm/ID tables and plots |
| `tools/` | Generators for the gm/ID tables, the results table, the crossings note, the layout plot and the datasheet's plots, the finger merge and the run times |

## Ports of fintank

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | input | 100 uA reference current into the pin |
| EN | input | Enables the selected pair's tail |
| BAND | input | 1 selects the high band, 0 the low band; changed only while EN is low |
| D3 to D0 | input | Bank code, the same on both windings; code 15 gives the lowest frequency |
| TP2 to TP0, TS2 to TS0 | input | Primary and secondary tail currents, nominally 0.5625 mA x (4 + code); 4.54 mA at code 4 at tt and 4.38 mA at ss_cold (bias bench, schematic, clean-clone `.ci/run` at fbd532f). The benches run the primary at code 3 and the secondary at code 1 |
| VTUNE | input | Varactor control, from the greater of 0.2 V and VDD - 1.5 V up to VDD - 0.2 V |
| VCAL | output | VTUNE to hold during calibration, at the varactor's C-V centre |
| CKP, CKN | output | CML clock |
| DIV | output | Clock divided by 16, CMOS levels |
