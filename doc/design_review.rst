Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification and the plan.
Each finding below was worked through as a concrete case, and the plan was fixed before the first
circuit. A second reading of the plan added R10 to R12, and a review of the plan's later parts
(layout, model, calibration logic and flow) added R13 to R18. A review of the built project added
R19 to R28, and reviews of the plan's changed parts added R29 to R38. A review of the drawn tank's
phase noise, leads and current density added R39 to R47. P1 was found in the built project. R29 to
R31, R33 to R38, R41 and R42 are not built yet and stand in ``signoff/pending``. Rows, benches and
runs named in the last column are in ``signoff/fintank.toml``, ``signoff/core.toml`` and ``tests/``. A row that is not
met stands in ``signoff/pending`` with its figure.

.. list-table::
   :header-rows: 1
   :widths: 5 34 10 26 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The high band is bistable. With gm at 2.5 times the high-mode loss the primary pair alone also
       holds the low mode, so a band change made while the oscillator runs stays near 2.1 to 2.5 GHz.
     - blocks the specification
     - Every band change is a quench: EN low for at least 2 REF cycles, then BAND, then EN, then a
       wait of 8 REF cycles. The bias cell pulls both tail gates to VSS while EN is low.
     - Bench ``band_switch`` (low band at code 8, quench, high band), rows ``band_switch_reject``
       and ``band_switch_freq``. Bench ``logic`` checks every quench of the calibration logic (EN
       low for 2 REF cycles before BAND and D change, never a change while EN is high, 8 cycles
       before the window), and the planted fault ``tests/faults/cal_band_while_enabled.patch``
       fails ``logic_failures``.
   * - R2
     - Low-band code 0 at 2.47 GHz typical gives 2.359 GHz at ss_cold with the varactor at mid-range,
       so the 2.400 GHz target misses by 1.7%.
     - blocks the specification
     - End codes budgeted at mid-range varactor: code 0 at least 2.50 and 3.75 GHz, code 15 at most
       1.93 and 2.895 GHz at typical.
     - The cover benches print ``freq_vcal_ghz`` (end code with VTUNE at VCAL). Bench ``cal`` at
       every corner runs the logic around that corner's model for all 202 targets, with 2.000, 2.400,
       3.000 and 3.600 GHz among them, and lists every miss over 1.5% (row ``cal_error``).
   * - R3
     - With its gate on VTUNE the varactor's C-V centre is VDD - \|Vtp\|, so VTUNE = VDD/2 sits at 6%
       of the range at ss_cold and 94% at ff_hot.
     - blocks the specification
     - VCAL from a pfet replica of the varactor in the bias cell. Calibration and the model hold
       VTUNE at VCAL.
     - Bench ``varactor`` (tuning above and below VCAL at codes 0, 8 and 15 in both bands, rows
       ``tune_up`` and ``tune_down``) and bench ``vcal`` (row ``vcal_share``).
   * - R4
     - A differential pair with a mirror load pulls its output only to its tail node, about 1.03 V at
       ff_hot, above the inverter threshold, so DIV never toggles.
     - blocks the specification
     - A converter whose output reaches both rails.
     - Bench ``divider`` driven at 1.7 and 4.3 GHz prints VOL, VOH and duty from the real fourth
       stage, rows ``converter_vol``, ``converter_voh`` and ``converter_duty_*``.
   * - R5
     - A 256-cycle window makes every run bench a 5.2 us transient of 8 to 17 minutes.
     - blocks the CI time limit
     - The window is an RTL parameter, 16 REF cycles (320 ns) in transistor benches and 256 in the
       product and the cal bench.
     - CI prints the wall time of every bench run from its run folder (``tools/run_times.py``).
       In the clean-clone CI run on the extracted core at 35e19d7 the longest ngspice run took
       180 s and the whole of ``.ci/run`` 16.4 minutes on 8 cores.
   * - R6
     - The closed-form mode equations are 0.5 to 1.7% off at Q = 10, which uses up the 1% model
       budget.
     - blocks the specification
     - The model solves the zero phase of the admittance at the active pair's port from the full
       two-port.
     - ``tests/test_model.py`` compares the model with an ngspice ``.ac`` of the transformer and ideal
       capacitors at three capacitances (within 0.1%) and a lossless tank with the closed-form
       coupled-resonator frequencies. Bench ``model`` at every corner, row ``model_error``.
   * - R7
     - The high band at code 0 reaches about 4.1 GHz at ff_hot and the low band at code 15 falls to
       1.79 GHz at ss_cold, outside the planned divider range.
     - degrades margin
     - The divider divides by exactly 16 from 1.7 to 4.3 GHz with 400 mV in. The cover benches take
       frequency from CKP and CKN and print the divide ratio's error apart.
     - Bench ``divider`` (rows ``divider_ratio_low`` and ``divider_ratio_high``) and ``div_error``
       rows on the four cover benches.
   * - R8
     - The closed window reaches the DIV domain 2 to 3 DIV cycles late, so a read on the next REF
       edge can catch a rippling count. A stopped DIV leaves a stale count.
     - degrades margin
     - Toggle acknowledge from the DIV domain through its own synchroniser before REF reads, a REF
       timeout, and a range check on the count.
     - Icarus bench ``tests/rtl/counter_tb.sv`` (DIV at 106 and 270 MHz with swept phase, DIV stopped
       for one window, reset in mid-window), run by ``make test``.
   * - R9
     - The secondary swings 1.5 to 1.7 times the primary, so its nodes reach 2.70 V at ff_hot and an
       off bank switch held at 0 V forward-biases.
     - degrades margin
     - The secondary tail runs at code 1, which holds the secondary near 0.38 V per side at
       ff_hot, and off bank switch nodes sit at VDD/2.
     - Bench ``stress`` at ff_hot, rows ``stress_swing`` and ``stress_switch_node``.
   * - R10
     - Codes 0, 8 and 15 alone are signed off, so swapped bank bits (D1 with D2) would pass every row
       and give 1.5 steps of error (2.8%) on silicon.
     - blocks the specification
     - The core's capacitance on each winding at all 16 codes, fed to the calibration model, and a
       row on the smallest and largest code step with mismatch.
     - Bench ``code_step`` (16-code ``.ac`` of the extracted core and the model) at every corner and
       in six mismatch samples, rows ``code_step_min``, ``code_step_max`` and their mismatch rows.
       The planted fault ``tests/faults/bank_bits_swapped.patch`` swaps bits 1 and 2 of the secondary
       bank in schematic and layout alike, which LVS cannot see, and fails ``code_step_min``.
   * - R11
     - With the varactor's gate on VTUNE and the tank at VDD plus the swing, VTUNE = 0.2 V puts 2.23 V
       across the oxide at ff_hot.
     - degrades margin
     - The low end of VTUNE is the greater of 0.2 V and VDD - 1.5 V, a limit the PLL must keep.
       The cover, varactor and stress benches use it. It covers a swing of 0.45 V per side, so the
       secondary's swing is held below that (R9).
     - Bench ``stress`` at ff_hot at both ends of VTUNE, row ``stress_varactor``.
   * - R12
     - The calibration logic has no target or start input, and a count target and a 5 MHz target
       differ by a factor of 1.6.
     - blocks the specification
     - Reset, START and TARGET ports. TARGET is in 5 MHz units, converted inside the logic at 1.6
       counts per unit for a 256-cycle window (1024 cycles after the divide-by-4 prescaler of R27),
       and sampled only on START.
     - Bench ``logic``: ``tests/rtl/cal_tb.sv`` changes TARGET and raises START again in mid-search
       and checks that the result does not move, and the conversion is checked at every band edge and
       over all 202 targets (row ``logic_failures``).
   * - R13
     - A bank bit's bias pull-down has its gate on D3 at VDD = 1.98 V and its source on VSS, so the
       rule of 1.95 V across any two terminals fails by construction for every static gate.
     - degrades margin
     - The 1.95 V limit holds between the gate, drain and source of every MOS that the tank swing
       drives (pairs, tails, bank switches, varactors, buffer inputs), gate to body and the junctions
       apart. Every other node stays within the rails.
     - Bench ``stress`` at ff_hot on the extracted core, both bands, codes 0 and 15, both ends of
       VTUNE, rows ``stress_swing`` and ``stress_rails``.
   * - R14
     - OpenSTA times the counter's REF-to-DIV crossings over a 740 ns common period and finds 100 ps
       between edges, so slack is about -0.7 ns whatever the placement.
     - blocks the specification
     - A bounded delay of one DIV period, with no hold check, on each synchroniser's first flop and
       the reset, the count bus's own exception, and a flow that fails on any other crossing.
     - Bench ``flow`` (``flow/run.py``) prints each exception with its reason and fails on any other
       path between REF and DIV (rows ``flow_slack_slow`` and ``flow_slack_fast``).
   * - R15
     - The model takes each winding's capacitance with both tails off, where the running pair's 30 to
       50 fF a side is missing, so the high band reads 0.6 to 1.0% high.
     - blocks the specification
     - The active pair's and the buffer's capacitance and conductance come from a block run at the
       model's amplitude and frequency, added to the tails-off tank.
     - Bench ``model`` drives each band's pair and the buffer with a sine at the model's swing and
       frequency through 5 ohm, adds the fundamental's capacitance to the tails-off tank, and compares
       with short transistor runs of the core with its buffer at codes 0, 8 and 15 (row
       ``model_error``).
   * - R16
     - The extracted core makes each whole-circuit deck 1.5 to 2 times slower, which pushes CI past
       30 minutes.
     - blocks the CI time limit
     - Run decks end shortly after the count is read. The whole-circuit benches simulate the
       extracted core with each MOS's parallel fingers merged (``make extract``), and every control
       pin is driven through a source resistance. The model bench compares with 40 ns runs of the
       core and buffer alone, and the code-step rows and the bank fault use a bench that runs only
       the 16-code ``.ac``. The README keeps CPU-minutes per bench.
     - CI prints every run's time (``tools/run_times.py``), and the README's table holds the
       CPU-minutes of each bench measured on the extracted core.
   * - R17
     - At 1.60 V the ss_n40C_1v60 library is slower than ss_100C_1v60 on PMOS-driven arcs, so a
       DIV-domain path with under 10% slack at 100 C can fail cold.
     - degrades margin
     - The flow times both libraries and prints the worse slack as slack_slow_ns.
     - Bench ``flow`` times the routed logic at ss_100C_1v60 and ss_n40C_1v60 and prints the worse as
       ``slack_slow_ns`` (row ``flow_slack_slow``). It first found the counter 0.016 ns short at
       ss_n40C_1v60 while ss_100C_1v60 passed, and after the fix in the design notes the worse slow
       slack is 0.170 ns (clean-clone CI run at 35e19d7).
   * - R18
     - The core's own bench had no buffer, whose 60 fF a side is 3% of the primary at high-band
       code 0, so the core row would be judged on a faster tank than the product's.
     - blocks the specification
     - The core bench holds the buffer, with the divider and 100 fF per side behind it.
     - Bench ``core`` in ``signoff/core.toml`` (drawn core from its extraction, transformer, bias,
       buffer and divider), row ``core_startup``.
   * - R19
     - The first drawing ran the tank wires 132 and 219 um to fixed MIMs at the far end, which put
       about 0.1 and 0.26 nH in series with the tank that no extraction sees, and moved both bands
       down by about 3%.
     - blocks the specification
     - A compact floorplan with the fixed MIMs and banks directly behind the pins under wide metal 5
       sheets, and a lead model of what wiring remains (``ip/fintank_leads.spice``, worked in the
       design notes) between the transformer and the core in the top level, every whole-circuit
       bench, the model's block runs and the core bench. The fixed MIMs were retrimmed with it.
     - Bench ``transformer`` prints each winding's lead inductance against the winding (rows
       ``lead_inductance_primary`` and ``lead_inductance_secondary``, at most 2%). Every cover, run,
       band-switch, stress, varactor, pn, model and code-step row and ``core_startup`` run with the
       leads in place, and ``tests/test_model.py`` checks the model with leads against an ngspice
       ``.ac``.
   * - R20
     - The first drawing's single-ended fixed MIMs returned through a 2 um metal 3 strip and one via
       4 cut, VTUNE through 0.4 um metal 2, and bank rows through two-cut via 2, about 2 and 3.75 ohm
       across the windings, which lowered the winding Q to about 7.5 and 6.
     - degrades margin
     - Anti-parallel fixed MIMs across each winding, via arrays on every tank branch, a 4.2 um VTUNE
       strap, equal drain bars, and the remaining resistance in the lead model.
     - Bench ``transformer`` prints each winding's lead resistance (rows ``lead_resistance_primary``
       at most 0.35 ohm and ``lead_resistance_secondary`` at most 0.44 ohm). The pn, run and core
       rows run with it in place.
   * - R21
     - One tail's 5 mA on a 0.4 um metal 4 VSS column and one via 3 cut was about twice the kit's
       limit, and the pair's drain exits were over it a cut.
     - degrades margin
     - VSS pins on both wide straps, a metal 3 VSS bus, via arrays sized for code 7 on both tails at
       110 C, and equal drain bars.
     - The current-density table in the design notes (Current density), from the drawn widths and
       cut counts, the bias bench's tail current at ff_hot scaled to code 7, and the kit's limits
       taken to 110 C. Every entry is within its limit.
   * - R22
     - ngspice 45 prints each resistor's noise as a total and again as its thermal part, and the
       pattern that summed the transformer's resistors matched both, so the tank's noise was doubled
       and every Leeson figure, the model's included, was 3 dB optimistic.
     - blocks the specification
     - The noise print is read one entry a device, with every part checked against its total and
       the totals against the output noise. F is the total noise current at the port over 4kT/R,
       with R the tails-off resonance resistance of the same port, so every passive loss (the leads
       included) is referred the same way as the total and no device is named.
     - ``tests/test_noise_factor.py`` on the stored print of ``tests/cases/noise_tank.sp``, whose F
       is 3 by hand: a sum over every entry gives 6 and fails, and a truncated, garbled or empty
       print is refused. Benches ``pn_low``, ``pn_high`` and ``model`` use the same code.
   * - R23
     - ``.noise`` at the balanced bias point sees the tail's noise as common mode, so the estimate
       held no tail term, and its flicker corner was zero.
     - degrades margin
     - F carries the tail's term of Rael and Abidi's noise factor with the tail's channel noise from
       the operating point. The tail's slow current noise, from a low-frequency ``.noise`` of the
       tail and the bias cell behind it, reaches the phase through the oscillator's pushing, which
       the bench measures with a test current in the tail, and sets the 1/f^3 corner. The bias
       cell's mirror chain was moved to strong inversion at L 4 and the tails to L 0.75 to lower
       that noise.
     - Benches ``pn_low`` and ``pn_high`` print F with and without the tail term, the pushing, the
       tail's current noise, the corner and the estimate without them (rows ``low_pn`` and
       ``high_pn``). ``tests/test_pushing.py`` checks the pushing term and the corner by hand. The
       datasheet's curve shows the 1/f^3 region.
   * - R24
     - The run benches looked for the other tone at exactly 1.5 or 1/1.5 times the measured
       frequency within 3 bins, so a tone at a mode ratio of 1.483 went unseen, and a high band
       started in the low mode searched near 1.4 GHz, read the floor and failed nothing.
     - blocks the specification
     - The other tone is the largest peak within 5% of the model's other mode (1.5 times or 1/1.5
       times the wanted tone, the model giving 1.496 to 1.502), and it must stand 15 dB above a floor
       taken from the window's median and from the resampling error. Otherwise the figure is printed
       as a bound (``reject_bound = 1``). A run in the wrong band (the low band at or above 2.7 GHz,
       the high band below it) fails a row of its bench.
     - ``tests/test_measure.py`` with the other tone at a ratio of 1.485 in both orders and with it
       left out, and with a high band at 2.1 GHz and a low band at 3.2 GHz, which must raise.
       ``tests/test_posts.py`` runs both run posts on generated waveforms in the wrong band. Rows
       ``run_low_band``, ``run_high_band`` and ``band_switch_band`` (before the quench the low band,
       after it the high band), and the planted fault ``tests/faults/bias_band_decode_crossed.patch``,
       which fails ``band_switch_band`` while ``band_switch_reject`` still passes on the floor.
   * - R25
     - A waveform cut at 300 ns and measured over 105 to 530 ns returned 40 dB from the tone ratio
       and 3.13 GHz from the frequency.
     - blocks the specification
     - Every measurement interval must lie inside the record, and the run posts take the
       interval's end from the deck's own stop time, not from the last sample.
     - ``tests/test_measure.py`` and ``tests/test_leeson.py`` give a truncated and an empty
       waveform to the frequency, the tone ratio and the phase-noise estimate, each of which must
       raise. ``tests/test_posts.py`` runs the posts on a record cut short.
   * - R26
     - The model printed 20 log of the other mode's loss over half the saturated pair's
       conductance, about 9 dB in the high band, beside a row of 30 dB whose figure is an FFT tone
       ratio.
     - degrades margin
     - The model gives the other mode's envelope decay in dB/ns with the running pair offering it
       minus half the wanted mode's conductance, from the other mode's net conductance and
       capacitance at its own port, and the tone ratio this decay gives by the run benches' FFT
       window (100 ns after enable) from the other mode at the wanted mode's level at the 50 ns
       settle limit. Both are named so in the datasheet, beside the run benches' FFT figures.
     - Bench ``model`` prints ``low_decay_db_per_ns``, ``high_decay_db_per_ns``,
       ``low_decay_ratio_db`` and ``high_decay_ratio_db`` (rows ``model_low_decay`` and
       ``model_high_decay``, above 0). ``tests/test_model.py`` checks the decay against an ngspice
       ring-down of the transformer with a negative conductance across the primary.
   * - R27
     - With no input the divider's first stage sits with its clock balanced and runs by itself, DIV
       at 364 to 493 MHz over the corners, faster than the counter was timed for (270 MHz), so a
       tank that never started could count inside a band's range and end in CAL_DONE with no clock.
     - blocks the specification
     - A clock-bias offset large enough to hold the divider (about 200 mV) broke the division of
       the 1.7 GHz input at ff_hot, and a held first stage does not hold the AC-coupled stages after
       it (design notes, Divider). The logic now counts DIV through a divide-by-4 prescaler timed
       for 555 MHz, over a window of 1024 REF cycles, so a free-running divider counts above the
       4.3 GHz end of the range for certain and the calibration ends in CAL_FAIL.
     - Bench ``divider`` runs a third divider with its input at rest and prints its DIV frequency
       (rows ``divider_idle_fast``, at most 555 MHz, and ``divider_idle_slow``, at least 300 MHz).
       Bench ``logic``: a dead tank as DIV held low, and as DIV at 270, 360, 420, 490 and 555 MHz for
       both bands and for every high-band code, each ends in CAL_FAIL after at most one window.
       Bench ``flow`` times the prescaler at 1.8 ns and the counter on its output.
   * - R28
     - The count range was 1.7 to 4.3 GHz for both bands, so a high band held in the low mode (2.0
       to 2.5 GHz) passed and the search ended in CAL_DONE at code 0, about 25% off.
     - blocks the specification
     - The high band must count above 2.7 GHz (864 counts in a window) and the low band
       below it, else CAL_FAIL with EN low. START also passes a two-flop synchroniser in REF.
     - Bench ``logic`` (row ``logic_failures``): each band's table replaced by the other's ends in
       CAL_FAIL, a DIV 10 MHz either side of 2.7 GHz is refused in the wrong band and kept in the
       right one, and both bands end in CAL_DONE once the tables are restored. Bench ``cal`` at every
       corner keeps every target's calibration with the new bound.
   * - R32
     - 50 and 62 pH of lead add to L1 and L2 but not to M, so the bands move 0.8% and 1.5% rather
       than within 1%, and 0.5 ohm across a winding leaves its Q below 9 at 2.0 GHz.
     - degrades margin
     - The lead model's effect is simulated, so the inductance budget bounds only the model's
       error. The resistance budgets are 0.35 ohm across the primary and 0.44 ohm across the
       secondary.
     - The four lead rows of bench ``transformer``.
   * - R39
     - pn_high at ss_cold, code 0, read -107.57 dBc/Hz against -108. The tail current's noise at
       1 MHz was about 670 pA/rtHz, nearly all from the bias cell's mirror chain, which reached the
       tail gate through the unfiltered diode while the pushing was 8.2 MHz/mA.
     - fails spec
     - Each tail gate is joined to a low-pass of 2.0 Mohm of res_high_po and 10 pF of gate oxide
       (8 kHz), fed by a copy of the output mirror and diode that runs from EN and is charged while
       the unfiltered start path holds the gate. The quench of R1 still pulls the gate to VSS.
     - Benches ``pn_low`` and ``pn_high`` at every corner (rows ``low_pn`` and ``high_pn``), bench
       ``band_switch`` and both run benches. ``make crossings`` runs both pn benches too.
   * - R40
     - The pushing deck read K from 45 to 70 ns, while VCAL still drifted with about 45 ns as the
       varactor swing was rectified onto it. K read 8.22 MHz/mA there against 7.57 over 150 to
       250 ns (high band, ss_cold, code 0), so the estimate was about 0.6 dB pessimistic.
     - degrades margin
     - The pushing run lasts 260 ns and K is the mean of two windows, 160 to 210 ns and 210 to
       260 ns, after more than three time constants of VCAL. Both windows, their change and
       VCAL's drift between them are printed.
     - Benches ``pn_low`` and ``pn_high`` print K from both windows (rows ``pushing_settled_low``
       and ``pushing_settled_high``, at most 0.2 MHz/mA apart, an absolute bound because the low band's
       pushing crosses zero at ff_hot). The model bench uses the same code.
   * - R43
     - A held 20 pF filter charged by the bias cell's own current reaches 98% in 124 to 248 ns, so
       50 ns after EN the code-3 tail carries nothing when the filter is empty (power-up, a band
       idle for long, a band change).
     - fails spec
     - The start path, the bias as first built, drives the gate from EN. The filter path runs from
       EN at the full copy current with the filter bypassed onto its diode, for a time that a ramp
       from IREF sets at about twice the longest charge time of an empty filter. Every EN low
       returns to the start path at once, and the idle band's chain stays off.
     - Bench ``bias_filter``: from an empty filter after power-up at codes 0, 3 and 7 at every
       corner (row ``bias_filter_tail``), and bench ``band_switch``.
   * - R44
     - A gate brought back from VSS onto a held filter moves its own charge onto it, 2 to 3% of the
       gate voltage and 8 to 15% of the tail current, and six quenches 5.4 us apart build the
       residue up. A bare nfet switch passes at most 0.847 V at ss_cold.
     - fails spec
     - The filter joins the gate while the bypass still ties both to the filter's own diode, the
       start path then leaves the gate, and the bypass opens only after that diode has pulled the
       gate back, so that diode, not the filter, takes the charge that the start path's switches
       release. Switches on the gate and the filter conduct through LVT pfets, which conduct at
       0.9 to 1.15 V at ss_cold. The filter is isolated while EN is low.
     - Bench ``bias_filter``: after a quench in the same band and after each of six quenches 5.4 us
       apart, codes 0, 3 and 7, every corner (row ``bias_filter_tail``).
   * - R45
     - The bias bench took its final value at 28 to 30 ns and the run benches at the end of their
       run, while a filter residue decays over about 21 us, so both could pass with the tail
       current far from its value.
     - degrades margin
     - The tail current is compared against a copy with EN high at its operating point, 40 ns after
       each EN and again just before each quench, once the filter has joined. No bench sets the
       held node with ``.ic``, and every filter starts empty from the power-up ramp.
     - Bench ``bias_filter`` (rows ``bias_filter_tail``, ``bias_own_current_joined`` and
       ``bias_filter_op``). The 10 ns gate row ``bias_settle`` stays as it was.
   * - R46
     - A fast path keyed to EN alone would end before an IREF that arrives later, which would then
       charge the filter through the resistor for tens of microseconds, and the first calibration
       probes would see a dead tank.
     - fails spec
     - The timer's ramp is discharged by a current from IREF, so the fast path waits for IREF, and
       the start path drives the gate as soon as IREF is there.
     - Bench ``bias_filter``: IREF 1 us after EN, tail current 50 ns after IREF, codes 0, 3 and 7,
       every corner (row ``bias_filter_tail``).
   * - R47
     - A budget of 67 pA/rtHz on the whole tail current noise is below the tail's own 94 pA/rtHz.
     - degrades margin
     - The budget holds the bias cell's share only: the mirror chain, the filter resistor, the
       filter output's gate resistor and the join switch.
     - Benches ``pn_low`` and ``pn_high`` print that share at 1 MHz from the tail node's ``.noise``
       (rows ``bias_noise_low`` and ``bias_noise_high``, at most 67 pA/rtHz).
   * - P1
     - At the hand-over the idle filter joined its tail gate, and turning the start path off kicked
       the active gate (amplitude +217%, tt).
     - fails spec
     - Per-band join and bypass, start path off under the closed bypass.
     - Benches ``handover_low`` and ``handover_high``.
