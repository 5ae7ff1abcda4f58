# fintank datasheet

fintank is a two-band LC clock oscillator in SKY130 for the clock-generation PLL of an accelerator
chip. It covers 2.0 to 2.4 GHz and 3.0 to 3.6 GHz from one transformer. A cross-coupled pair on the
primary winding selects the high mode of the fourth-order tank and a pair on the secondary selects
the low mode, so no switch sits in series with a winding. Each winding carries a 4-bit binary MIM
bank, driven by the same code, and a pfet varactor on VTUNE for the PLL's fine tuning. A CML buffer
drives the clock pins and a CML divide-by-16 with a CMOS converter feeds the calibration logic, which
searches band and code against the 50 MHz reference before the PLL takes over.

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | input | 100 uA reference current into the pin |
| EN | input | Enables the selected pair's tail. Both tails are off while EN is low. EN must be low while VDD comes up, and must be taken low again after VDD has left its range |
| BAND | input | 1 selects the high band, 0 the low band. It may change only while EN is low |
| D3 to D0 | input | Bank code on both windings. Code 15 gives the lowest frequency |
| TP2 to TP0 | input | Primary tail current code, 3 in operation |
| TS2 to TS0 | input | Secondary tail current code, 1 in operation |
| VTUNE | input | Varactor control, from the greater of 0.2 V and VDD - 1.5 V up to VDD - 0.2 V |
| VCAL | output | The VTUNE to hold during calibration, at the varactor's C-V centre |
| CKP, CKN | output | CML clock, for a load of 100 fF per side |
| DIV | output | Clock divided by 16, CMOS levels, to the calibration logic |

The lower end of VTUNE keeps the varactor's oxide within its rating at the top of the tank swing, so
the PLL's loop filter must never drive VTUNE below it. At the tail codes above, the tails carry 3.98
and 2.88 mA at tt, and the tank swings at most 0.84 V differential peak (0.42 V a side) at ff_hot, in
the high band at code 0, over the model bench's runs at codes 0, 8 and 15 with VTUNE at VCAL. The
largest voltage between the gate, drain and source of any MOS that the tank drives is then 1.908 V
at ff_hot, against 1.95 V. Gate to body is not held to that figure: the gate swings above VDD while
the body sits at VSS, and the drain and source junctions are only reverse-biased by the swing.
These come from the model bench's block and transistor runs and from the stress bench, on the
extracted core, in the clean-clone `.ci/run` at fbd532f that the performance section names.

## Tail bias

EN enables the selected band's tail. Its gate is driven first by the unfiltered start path, so it
settles within 10 ns and the tail current is within 3% of its enabled value 40 ns after EN. A copy
of the output mirror meanwhile charges that band's low-pass (2.0 Mohm and 10 pF, about 8 kHz)
through a bypass. A timer, run from IREF, ends this fast path 1.75 to 2.12 us after IREF is present.
The low-pass then joins the gate while the bypass still ties it to the copy's diode, the start path
leaves the gate a few nanoseconds later, and the bypass opens tens of nanoseconds after that. From
then on the bias cell adds less than 67 pA/rtHz to the tail current's noise at 1 MHz. The hand-over
moves the tank amplitude by at most 4.4%, and the amplitude stays within 10% of its final value from
13 to 19 ns after EN on. The idle band's low-pass stays isolated and its tail gate stays at VSS. EN
low opens the join at once, pulls the gate to VSS as before and keeps the low-pass isolated, so a
quench, a band change or an IREF that arrives late is followed by the same start.

The timer's ramp is set to VDD only while EN is low, so an EN that is already high as VDD comes up
finds it empty and skips the fast path. The gate is then joined at once to its empty low-pass, so
the tail is far too weak for the oscillator to start within the 50 ns of the amplitude row. The bias
cell alone, with EN high through a 1 ns VDD ramp, gave the selected tail at most 2% of its current
50 ns after VDD, and brought it within 10% only 52 to 63 us after VDD (development runs at tt,
ss_cold and ff_hot; the whole circuit was not run this way). The calibration logic holds EN low in
reset, so a system that keeps the logic in reset while VDD comes up meets the rule of the EN pin.

| Figure | Value | Bench figure |
|---|---|---|
| tail current against its enabled value 40 ns after EN (empty filter, quench, band change, six quenches), 50 ns after a late IREF, and just before each quench, codes 0, 3 and 7 | 1.99% at worst (late IREF, ss_cold) | `bias_filter.tail_error_pct` |
| fast path, EN (or IREF) to the end of the timer | 1.75 to 2.12 us | `bias_filter.fast_path_us`, `handover_low.handover_low_us` and the like |
| tank amplitude's largest excursion from its final value after 50 ns, through the hand-over, both bands, from a long EN low and after a band change | 4.4% at worst (high band, ss_cold) | `handover_low.excursion_high_pct` and the like |
| bias cell's own current with EN low (buffer and divider bias stay on) | 132.6 uA at most | `bias_filter.idd_en_low_ua` |
| bias cell's own current while the fast path runs | 0.686 mA at most | `bias_filter.idd_fast_path_ma` |
| bias cell's own current with the filter joined | 0.465 mA at most | `bias_filter.idd_joined_ma` |

These come from the bias cell's schematic at tt, ss_cold and ff_hot in the clean-clone `.ci/run`
that the performance section names, and the hand-over figures from the whole circuit with the
extracted core in the same run.

## Calibration logic

`rtl/fintank_cal.sv` runs in the REF domain around the window counter `rtl/fintank_counter.sv`.

| Port | Direction | Function |
|---|---|---|
| REF | input | 50 MHz reference |
| RST_N | input | Asynchronous reset, released in REF |
| START | input | Asynchronous. A rising edge starts a calibration, ignored while CAL_BUSY is high. High for at least 2 REF cycles, and low for at least 2 before each rise |
| TARGET[9:0] | input | Wanted frequency in 5 MHz units (400 to 480 and 600 to 720). Stable from the rise of START until 4 REF cycles after it |
| DIV | input | From the DIV pin of the oscillator |
| EN, BAND, D[3:0] | output | To the oscillator pins of the same names |
| CAL_BUSY | output | High during a calibration. The PLL holds VTUNE at VCAL meanwhile |
| CAL_DONE | output | High after a calibration that found a code, with EN high and BAND and D held |
| CAL_FAIL | output | High after a refused target, a stopped DIV, a count out of range or a count on the wrong side of 2.7 GHz for its band, with EN low |

A calibration runs as follows:

- START passes a two-flop synchroniser in REF, and TARGET is sampled when its rise comes through, so
  CAL_BUSY rises (or CAL_FAIL, for a refused target) 2 to 3 REF cycles after START. A target
  outside both bands sets CAL_FAIL at once.
  Targets below 540 (2.7 GHz) take the low band and the rest the high band.
- The code is searched from its top bit down. Each trial sets one more bit and keeps it when the
  count is still above the target, because a larger code lowers the frequency.
- The code found and the code above it are both counted, and the closer one is kept. On a tie the
  code found is kept.
- Every probe is a quench. EN falls, BAND and D change two REF cycles later, EN rises one cycle
  after that, and the counter is started eight REF cycles after EN rises. Its window opens two
  cycles later. The high band is bistable, so a band
  change made while the oscillator runs could keep the low mode.
- DIV passes a divide-by-4 prescaler before the window counter. A window is 1024 REF cycles
  (20.48 us), which gives 1.6 counts per 5 MHz unit. The target is compared as count x 640 against
  TARGET x 1024, with no rounding.
- A window whose DIV has stopped ends by timeout, and a count outside 1.7 to 4.3 GHz is refused.
  So is a count on the wrong side of 2.7 GHz (864 counts) for its band: the high band must count
  above it and the low band below it, so a high band held in the low mode fails. Each ends in
  CAL_FAIL with EN low.
- A tank that does not start leaves the divider running by itself, with DIV at 364 to 493 MHz over
  the corners (divider bench, schematic). Only the prescaler runs at that rate, and it is timed for
  555 MHz, so such a DIV counts above the 4.3 GHz end of the range and the calibration fails.

The longest calibration in the logic bench took 6280 REF cycles (125.6 us) around the typical model
table. The stock OpenROAD flow for sky130hd places and routes the logic with its prescaler and
counter in 990 cells (9175 um2 without fill and taps), with no routing, DRC or antenna violation.
Its worst slack, with a 5% derate, REF at 20 ns, DIV at 1.8 ns and the counter on DIV over 4, is
0.179 ns at the slow corners (a removal check at ss_n40C_1v60, whose worst setup slack is 0.397
ns, in the prescaler) and 0.134 ns at ff_n40C_1v95. REF and the counter's clock cross only at the
window level, its echo, the reset and the handshaked count bus, START and TARGET enter through
their own bounds, and each has its bounded delay in `flow/fintank_cal.sdc`. The slack comes from
the flow's own parasitic extraction at one RC corner.

## Performance

Every figure in this section comes from one run of `.ci/run` in a clean clone at commit fbd532f
with an empty HOME, whose sign-off step is `signoff run` on `signoff/fintank.toml` and
`signoff/core.toml`. Both ended in `SIGNOFF PASS`, with every row met at every corner and in
mismatch, the stretch row included. With the filtered tail bias the phase noise at 1 MHz is
-116.00 dBc/Hz in the low band and -113.03 dBc/Hz in the high band at worst (ff_hot), against -108. The core is simulated from its extracted layout with each MOS's
parallel fingers merged, except in the core's own row, which uses signoff's extraction as it
stands, and every bench that holds the core and the transformer holds the lead model of the core's
tank wiring between them. The bias cell, the buffer and the divider are simulated from their
schematics, so signoff words every row that holds them "met on the schematic". The Source column
says which. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high) and
ff_hot (ff, 1.98 V, 110 C, res and cap low). Each row gives the worst over the corners it names, or
over six fixed-seed mismatch samples where it asks for them. Phase noise is a Leeson estimate, not
a periodic noise analysis: the white part from `.noise` device densities, the loaded tank and the
tail's term of Rael and Abidi, and the 1/f^3 part from the tail current's slow noise through the
pushing that the bench measures. The table was written by `tools/results_table.py` from the run's
`spec/table.md` files.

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

### Model against the transistors

The model bench compares the model with short transistor runs of the core with its buffer (40 ns
from a 1 mV kick) with VTUNE at VCAL. The table gives the worst of codes 0, 8 and 15 at each
corner. The running pair's and the buffer's capacitance come from one driven block run at code 8
in each band and are added at every code, so codes 0 and 15 test the model away from the point at
which it was fitted. The model's swing is at code 8. Its phase noise is the worst code of the
Leeson estimate, with the noise factor, the tail's current noise and the pushing from the same code
as the phase-noise bench but measured at code 8 only, beside the phase-noise bench, which measures
them at each code. With the filtered tail bias the pushing adds little at any code, and the model is within 0.35 dB of the pn bench.
Both come from the same run.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| Frequency error, worst of both bands (%) | 0.319 | 0.385 | 0.272 |
| Low band swing at code 8, model / transistors (V, differential peak) | 0.538 / 0.539 | 0.480 / 0.480 | 0.578 / 0.578 |
| High band swing at code 8, model / transistors (V, differential peak) | 0.520 / 0.518 | 0.458 / 0.456 | 0.561 / 0.557 |
| Low band phase noise at 1 MHz, model / pn bench (dBc/Hz) | -116.67 / -116.70 | -117.05 / -117.10 | -115.99 / -116.00 |
| High band phase noise at 1 MHz, model / pn bench (dBc/Hz) | -113.48 / -113.73 | -113.61 / -113.93 | -112.97 / -113.03 |
| Low band: decay of the high mode at full swing, model, worst code (dB/ns) | 9.97 | 9.55 | 10.43 |
| High band: decay of the low mode at full swing, model, worst code (dB/ns) | 4.51 | 4.40 | 4.75 |
| Low band: tone ratio from the decay when the FFT window opens, model, worst code (dB) | 499 | 477 | 522 |
| High band: tone ratio from the decay when the FFT window opens, model, worst code (dB) | 226 | 220 | 237 |
| Low band: other tone below the wanted tone, FFT of run_low (dB) | 109.83 | 109.69 | 111.32 |
| High band: other tone below the wanted tone, FFT of run_high (dB) | 110.82 | 111.57 | 110.04 |

The model's decay is the other mode's envelope decay once the wanted mode runs at full swing, with
the running pair offering it minus half the wanted mode's conductance. The tone ratio from the decay
takes the other mode at the wanted mode's level at the 50 ns settle limit and lets it decay until
the run benches open their FFT window, 100 ns after enable. Both are model figures. The FFT figures
come from the whole circuit with the extracted core, over 105 to 530 ns, and each is a tone found
within 5% of the model's other mode and 20 to 30 dB above the FFT's floor. These tones lie far
above what the decay leaves, so they are not the other mode ringing on from start-up. We take them
to be spurs of the simulation or products of the divider, which we have not simulated further
(design notes, Counter and measurement). The band switch bench finds no tone above the floor, so its
row prints a bound, at least 104.54 dB.

The swing of the model follows a current-limited pair, which reads up to 7% low at code 0 and
up to 5% high at code 15 against the transistors.

## Plots

`tools/datasheet_plots.py` (`make datasheet-plots`) draws these from the run folders of the same
clean-clone `.ci/run` at fbd532f. The frequency against code is the model's table at each corner, from block runs of
the extracted core, as the calibration bench uses it. The start-up is the tank voltage of run_low
and run_high at tt, the whole circuit with the extracted core. The phase noise is the Leeson curve
of the worst code from the phase-noise benches at tt, with its 1/f^3 region below the corner that
the pushing sets and, dotted, the curve without the tail term and the pushing, and the calibration error is the model's
frequency at the code that the logic chose for every target at each corner. The drawn core is the
layout that `make layout` writes.

![Frequency against code](img/datasheet_freq_code.png)

![Start-up](img/datasheet_startup.png)

![Phase noise](img/datasheet_phase_noise.png)

![Calibration error](img/datasheet_cal_error.png)

![Drawn core](img/fintank_core_layout.png)
