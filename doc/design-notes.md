# Design notes

Failures met while building the first cut and drawing the core, each with its cause and the fix.
Figures come from the schematic at tt unless a note says otherwise.

## Core and tank

- **Varactor that did not tune.** The first core gave 2 fF of change across the whole VTUNE range.
  The varactor instances had gate and drain swapped (the kit's pfet takes d g s b), so VTUNE sat on a
  drain. We put the gate on VTUNE and tied drain, source and body to the tank node.
- **Off bank switches biased at 0.47 V instead of VDD/2.** One mid-supply divider fed every bit
  through 100 kohm, and the bits that were on pulled it down. Each bit now has its own 100 kohm
  divider, pulled to VSS by a small nfet when the bit is on. The drawn core shares each bit's
  divider between the two banks, because the feeds carry no DC current.
- **Bank range too wide.** The first bank gave a code 15 to code 0 capacitance ratio of 2.38 against
  the 1.68 the band plan needs, with code 0 far above 2.5 GHz. The unit MIM was too large for the
  fixed capacitance around it. We shrank the unit and trimmed the fixed MIM on each winding from
  `.ac` runs of the core's capacitance per side at codes 0 to 15.
- **Varactor range of about 1%.** A 60 um wide varactor gave 74 fF of range on 3.3 pF at code 15.
  We widened it to 300 um on the primary and 340 um on the secondary for about 2.5% each way at
  code 15, and took the added fixed capacitance out of the fixed MIM.
- **Mode ratio 1% low.** Transients of the loaded oscillator gave 1.485 between the modes instead of
  1.5, because the running pairs and the buffer add more capacitance on the primary than the
  small-signal runs showed. We took 4.6% off the primary's capacitance and put 2% on the
  secondary's, which restores the self-resonance ratio of the dual-coupled analysis.

## Drawn core

- **Via 1 on the generators' 0.23 um strips.** Magic's full rules flagged 3104 corners where a
  0.26 um via 1 overhung a 0.23 um source or drain strip (via.5a). Every via 1 on a strip now sits in
  a metal 1 patch 0.07 um wider and 0.12 um longer than the via.
- **Via 4 on a MIM top plate.** A via 4 drawn in the top cell over the generator's MIM contact is a
  contact overlapping another across the hierarchy, which Magic refuses. Each MIM's top plate now
  reaches its metal 5 sheet through a metal 4 tab and a via 4 beside the plate.
- **Wide metal 4 spacing.** The top plate of one bank unit came 0.395 um from the bottom-plate
  strip of the next (met4.5b asks 0.4 um next to metal over 3 um wide). The units now sit at the
  pitch of their bottom plates, which abut and merge, and the gap is 0.415 um.
- **No substrate tap near the bank switches.** The switches and the bit pull-downs were more than
  15 um from any tap (LU.2). Each switch row and each pull-down has its own tap on VSS.
- **Band plan moved 3.5% down by extraction.** The extracted core adds 0.28 to 0.29 pF a side to
  the primary and 0.33 to 0.34 pF to the secondary over the schematic without wire loads (an `.ac`
  of both netlists at 3.3 GHz, tails off, codes 0, 8 and 15, development run). In the extracted
  netlist of that layout, 126 fF a side on the primary and 163 fF on the secondary is to VSS (tank
  wiring and varactor n-wells), and most of the rest couples the tank to the bank's bottom plates
  under the metal 5 sheets (51 fF to bit 3 alone). The high band at code 8 fell from 3.20 to 3.05 GHz (run_high at tt,
  development runs). We trimmed the fixed MIMs from 24.5 to 21.7 um on the primary and from 27.25 to
  24.25 um on the secondary, in the schematic and the layout together. The end codes at VCAL are
  then 2.525 and 1.923 GHz in the low band and 3.793 and 2.875 GHz in the high band at tt (cover
  benches, extracted core, clean-clone CI run at 111b456), inside the budget of the frequency plan.
  The code-step note below moved them again.
- **Run decks four times slower on the extracted core.** Magic extracts every finger as its own
  device, 528 in all against 111 in the schematic, and run_high took 10.3 minutes at tt against
  2.4 minutes once the fingers were merged (development runs). `make extract` merges each MOS's
  parallel fingers into one multi-finger device and keeps every extracted capacitor, and signoff
  checks that this netlist matches the schematic. The merged and the finger-by-finger netlists
  agree to 0.1% in capacitance per side at codes 0, 8 and 15 (`.ac` at 3.3 GHz, development run).
- **Tail current through the substrate ring.** The first drawn core returned each tail's current
  through the 0.29 um metal 1 of its substrate ring and one 0.4 um metal 4 line down the axis, up
  to 5 mA a tail through a fraction of a micron of metal. The kit's current density limits are not
  on this machine, so the widths below are chosen by hand and no rule checks them. Each tail's source bar now has metal 3 over its metal 2 and
  drops into two 2.6 um metal 4 VSS straps beside the control lines, which also take the fixed
  MIMs' and the decoupling's bottom plates. The pair's drain bars were widened to 1.3 and 1.05 um
  for their half of the tail current.
- **A start-up figure that a wrong mode could pass.** The core bench judged only the settling of
  the primary's amplitude, which a band running in the other band's mode would settle just as
  well. Its post script now takes each band's frequency and fails the run unless the high band
  runs 1.35 to 1.65 times the low band (1.497 at tt, core bench, extracted core, development run).
- **Stress taken after start-up only.** The stress bench dropped the first 10 ns of each record,
  so an overshoot during start-up would not have counted. It now takes the whole record, and the
  figures at ff_hot are unchanged (stress bench, extracted core, development run).
- **Varactor bench over the 3-minute aim.** Its six transients of three oscillators each took 192
  to 205 s a corner in the clean-clone CI run at c4018ab. They now run to 37 ns instead of 45 ns
  and take frequency from 22 ns, well after the 14.5 ns worst start-up. At ss_cold every frequency
  moved by 0.4 MHz or less and both figures by at most 0.01 points (varactor bench, extracted core,
  development run against that CI run).
- **Code lines beyond the rails.** With every control pin driven through 1 kohm, as a logic output
  drives it, the code lines held low rippled below VSS at twice the tank frequency. The off
  switches' overlap and the wiring couple the switch nodes to them, and D1 reached 6.2 mV below VSS
  at ff_hot in the low band at code 0 (stress bench, extracted core before the decoupling,
  development run). Each code line now has 0.5 pF of MIM to VSS inside the core.

## Crossings

- **Cap crossings set at the band ends.** With ss and cap low, cover_high_bottom gave 2.9371 GHz at
  -40 C against 2.9335 GHz at 110 C, and 2.9479 GHz with res high against 2.9371 GHz with res low.
  With ff and cap high, cover_high_top gave 3.7633 GHz at 110 C and 1.62 V against 3.7826 GHz at
  -40 C (cover benches, schematic core, development runs). ss_cap_low is therefore set at 1.98 V,
  -40 C and res high, and ff_cap_high at 1.62 V, 110 C and res low.
- **Code step and calibration at the crossings.** The code-step and calibration benches now run at
  the crossings too. After the bank retrim the largest step is 2.286% at ff_cap_high, the closest
  to the 2.3% budget of any corner, and the calibration error is at most 1.163% (ss_hot), with no
  miss over 1.5% (crossings run at b1d270e, extracted core).

## Bias and buffer

- **Plain ngspice disagreed with sign-off by 4% in tail current.** The sign-off runs ngspice in its
  HSPICE compatibility mode (`ngbehavior=hsa`), and outside that mode the kit picks model bins by
  total width. Development runs now use a `.spiceinit` with `set ngbehavior=hsa`.
- **Tail DAC bits not binary.** Bit 0 came out at 0.82 units and bit 1 at 1.42 units, because mirror
  devices with one or two fingers fell into other model bins than wider ones. Every DAC and
  reference nfet now has 2 um fingers, L 1 and at least 8 um in all.
- **Tail 4% low at code 4.** The pfet mirror's diode sits at 1.15 V against 0.74 V at its output,
  so channel-length modulation costs current. The output device was made 4% wider.
- **Tail settling of 13 ns at code 0 with an L 1 mirror.** The tail mirror went back to L 0.5, and
  L 1 stays on the static VBB and VBD path only.
- **Idle pfet mirror gate drifting to VDD.** It took 4 ns to pull back on enable. A switched
  keep-alive current below 1 uA now holds it near threshold, for 3 to 5 ns settling.
- **VCAL at 0.603 V at ss_cold.** The replica ran at 0.25 uA/um. At 0.19 uA/um VCAL is 0.616 V
  there, and the shares of the C-V range are 50, 56 and 62% at ss_cold, tt and ff_hot.
- **Buffer input load of 42 fF a side.** A 24 um pair was wider than the swing needed. At 16 um the
  load is 29 fF and the output still swings 770 mV peak-to-peak or more.

## Divider

- **Latches stuck at balance.** ngspice has no noise, so every latch stayed at its symmetric
  operating point. The divider bench starts each stage from an `.ic`.
- **Clock pair in triode.** Taken straight from the previous stage, a stage's clock sat at the data
  pairs' common mode, and stages 2 to 4 ran free at the wrong rate. Every stage clock is now AC
  coupled to its own bias, VCK.
- **First stage toggling more than once per input cycle.** Its clock was about 85 mV a side and it
  ran free at 3.4 to 4.9 GHz. A preamplifier with a gain of 3 to 4 now drives it.
- **No regeneration at ff_hot.** With 0.5 V of swing the latch gain at balance was about 0.95. The
  swing is now 0.6 V.
- **Large stages running free at ff_hot.** Stages of 0.4 to 0.8 mA ran free with a sine-like clock.
  The stage currents are now 200, 100, 50 and 50 uA at 25 to 33 uA/um.
- **Tail headroom of 0.19 V at ss_cold.** VCK now comes from a resistor and diode divider, which
  leaves about 0.26 V.
- **Sizes outside the kit's model bins.** A few small widths fail the model's parameter check
  (negative mobility) at ff or ss. The divider avoids them.

## Counter and measurement

- **Acknowledge from an older window.** If DIV stopped in mid-window and restarted during the next
  request, a toggle sent only on close let REF take an old or rippling count (58 against 37 edges
  in the Icarus bench). DIV now echoes its own synchronised window level back to REF. REF opens a new
  window only after the echo is low, and reads the count only after the echo has risen and fallen.
- **Default bridge and co-simulation delays.** d_cosim and the XSPICE bridges each default to 1 ns,
  which shifts DIV against REF by a sizeable share of a DIV period. Each is given 10 ps.
- **Count read after the end of the run.** In one mismatch sample of run_low the window closed one
  REF cycle later than at tt, so `done` rose at 523 ns and the read 10 ns after it fell past the
  525 ns stop time, which voided the run. The count register and `done` change on the same REF
  edge, so the decks now read 1 ns after `done`.
- **Stop time of the run decks.** `done` rises at 503.1 ns in both bands at tt (run_low and run_high,
  schematic, development runs). It rises one REF cycle later only when the window's end comes back
  through the DIV-side synchroniser after the next REF edge, which needs three DIV periods longer
  than the 20 ns REF period. That happens only in the low band and is most likely at ss_cold. The
  decks now stop at 530 ns, 7 ns after the later edge, in place of 545 ns. run_low at tt took 153.9 s
  against 154.1 s (ngspice under signoff, schematic, development runs), because the ten new 1 kohm
  control resistors cost back about half of the 2.8% fewer time points.
- **Redirection in `.control`.** ngspice reads `>` in a `let` as output redirection, so the count
  expression failed. The decks use `gt`.
- **Icarus `$isunknown` on a concatenation.** Icarus 13 returns 1 for a concatenation, so every
  output sample was flagged. The counter bench gathers the outputs into one vector first.
- **Settle time on a short record.** `settle_time` accepted a record whose amplitude was still
  growing slowly at its end. It now needs at least 24 cycles inside the band after entry.
- **Tone level between bins.** The raw Hann peak loses up to 1.4 dB when a tone falls between bins.
  `tone_ratio_db` sums the power over two bins either side of the largest bin near each tone.
- **Counter never reset in the run benches.** With its reset released at 2 ns, before the first REF
  edge at 3 ns, the probe never finished a window. d_cosim hands the inputs to Icarus only at an input
  event, so the probe never saw its reset low and its registers stayed unknown. The run benches hold
  the reset low until 10 ns, past the first REF edge.

## Device stress

- **Varactor oxide at 2.08 V at ff_hot.** With the secondary tail at code 4 (4.7 mA at ff_hot) the
  secondary swung 0.58 V a side in the low band, so the tank peaked at 2.57 V against a VTUNE of
  0.48 V (stress bench, schematic). Holding VTUNE at or above VDD - 1.5 V covers only a swing of
  0.45 V. The secondary tail now runs at code 1, which gave 0.38 V a side and 1.88 V across the
  oxide at ff_hot in a development run of the same oscillator, and the low band still starts and
  meets every locked row at ss_cold in the CI run.
- **Primary varactor at 1.95 V at ff_hot.** With the secondary fixed, the high band at code 0 with
  the primary tail at code 4 put exactly 1.95 V across the primary varactor's oxide (stress bench,
  schematic), with no margin. The primary tail now runs at code 3 (3.9 mA typical). The stress
  bench then gives 1.90 V across either varactor at ff_hot (row `stress_varactor`, schematic, CI
  run), and every locked row still holds at ss_cold.
- **Every gate driven to VDD sees 1.98 V at ff_hot.** The bank bit pull-downs, the divider's
  inverters and any other CMOS gate on the 1.98 V supply see the whole supply between two terminals
  by construction (1.980 V on a bit pull-down, stress bench at ff_hot, schematic, development run),
  so no sizing meets 1.95 V for them. We now hold 1.95 V only for the devices that the tank swing
  drives, and require every other node of the core and buffer to stay within the rails.
  A device is swing-driven when a terminal sits on a tank node (P1P, P1N, S2P, S2N, which also feed
  the buffer), a tail node or a bank switch node between MIM and switch. The stress bench picks them
  by these nets rather than by instance names, so it reads the schematic and the extracted core
  alike. Body terminals are not compared, since the swing only reverse-biases the junctions.

## Model and calibration

- **The far mode has no zero phase at a port.** With the windings' loss, the secondary's admittance
  often never crosses zero phase near the high mode, so a model that asked for two resonances at
  each port stopped. Each band now takes only its own resonance, the highest one at the primary's
  port for the high band and the lowest at the secondary's for the low band. The other mode's
  frequency for the rejection figure is taken at its own port.
- **The driven block run lost its vectors.** ngspice's `linearize` with a vector name builds a plot
  holding that vector alone, so the port currents were gone. The deck calls `linearize` with no
  argument.
- **Running pair and buffer.** The driven block runs add 13 fF in all to the primary's differential
  capacitance in the high band at tt (pair and buffer, development run of the model bench on the
  extracted core), rather than the 30 to 50 fF a side that the plan expected from the pair alone.
  With these added the model is within 0.32% of the transistor runs at tt, 0.41% at ss_cold and
  0.28% at ff_hot (model bench, development runs on the extracted core).
- **Code step at ss_cold.** The largest step between neighbouring codes was 2.406% at ss_cold
  against the 2.3% budget (code_step bench, extracted core, development run), at the step from code
  1 to code 2 in the high band. At cap high the MIMs are 11.5% larger while the MOS and wiring
  parasitics are not, so the bank is a larger share of the tank and every step grew by about 5%
  against tt (2.287%). With C = F + code x U the first step is about U/2F, so we shrank the bank unit
  from 6.66 to 6.54 um on the primary and from 7.17 to 7.04 um on the secondary, and grew the fixed
  MIMs from 21.7 to 22.53 um and from 24.25 to 25.11 um, in the schematic and the layout together.
  A first try with fixed MIMs of 22.33 and 24.90 um gave 2.261% and left the low band's code 15 at
  ff_hot 1.16% above 2.0 GHz. The second gave 2.240% at ss_cold, 2.130% at tt and 2.005% at
  ff_hot, with each band end at VCAL 0.64 to 0.87% inside its target (code_step and cal benches,
  extracted core, development runs).
- **Simultaneous BAND and EN edges in the table oscillator.** With BAND moved into the cycle in
  which EN rises, Icarus ran the two updates in either order, and the first version of the table
  oscillator then saw no change while enabled. It now treats a BAND change in the same time step as
  EN rising as a change while enabled, and the logic bench catches that slip.
- **DIV counter slow at ss_n40C_1v60.** The stock flow closed the counter at 3.7 ns at ss_100C_1v60
  with 0.43 ns to spare, but at ss_n40C_1v60 it missed by 0.016 ns (flow bench, development run).
  The path ran from `div_count` through the all-ones compare of the saturation and the incrementer
  into the count's mux, from a reset flop with 0.82 ns of clock to Q. The saturation flag is now a
  register set one count ahead, so the increment's enable comes straight from a flop. The worse slow
  slack then became 0.170 ns, a hold check at ss_n40C_1v60, with 0.459 ns of setup slack there
  (flow bench, development run).


## Phase-noise estimate

The pn benches and the model give a Leeson estimate (D. B. Leeson, *A simple model of feedback
oscillator noise spectrum*, Proceedings of the IEEE, 1966), not a periodic noise analysis:

    L(fm) = 10 log10[ (2 F k T / Ps) (1 + (f0 / (2 Q fm))^2) (1 + fc / fm) ],   Ps = V0^2 / (2 R)

V0 is the differential peak swing of the transient, and R and Q come from an `.ac` of the port with
both tails off. R therefore holds every passive loss on the port: transformer, banks, varactors,
buffer input and any lead model placed between the transformer and the core.

- **White noise factor.** `.noise` of the running core at the balanced bias point, with the port's
  test current source as the input, gives `inoise_spectrum`, the total noise current at the port.
  F0 = inoise^2 / (4 k T / R) at the corner's temperature. No device is named, so the noise of the
  leads lands in F0 and their loss in R.
- **Tail term.** At the balanced bias point the tail's noise is common mode and drops out of
  `.noise`, while the switching pair mixes the tail's noise near 2 f0 down beside the carrier. We
  add the tail's term of Rael and Abidi (*Physical processes of phase noise in differential LC
  oscillators*, Custom Integrated Circuits Conference, 2000, section on the tail current source):
  F = F0 + gamma (4/9) gm,tail (R / 2). gamma gm,tail is the tail's channel noise S_id / (4 k T),
  from the tail's `id` entry in a `.noise` of its own node at 100 MHz (30.7 mS at tt in the high
  band against 17.2 mS of gm at the same bias point, so gamma is near 1.8). The paper's R is the
  resistance of one side, drain to centre tap, which is half of the differential R of the port.
- **Flicker corner.** fc is where the tail's 1/f noise density equals the rest of its noise, from a
  `.noise` sweep of 1 kHz to 1 GHz at the running bias point. The pair's corner is printed as well
  but not used, because the pair's slow noise meets a winding shorted at its centre tap and moves
  both switching instants alike. The tail's slow noise moves the swing, which the varactors and the
  pair's capacitance turn into frequency.

We could not reach the paper's text with our tools, so the reading of R is ours. Their pair term
4 gamma I R / (pi V0) and the current-limited swing V0 = 4 I R / pi fit a centre-tapped NMOS tank
only with V0 differential and R per side. Counting the sidebands of a hard-switching pair ourselves
(fundamental and third harmonic of the switching) gives 32 / (9 pi^2) = 0.36 in place of 4/9 = 0.44
on the same R. We keep the paper's coefficient, the larger one.

Note that Leeson's fc stands for the corner of the phase noise, while ours is the tail's own
corner. An ISF or periodic noise analysis would scale it down by how much of the slow noise reaches
the phase. Until then the estimate at 1 MHz is a bound, not a prediction.

Results of `signoff sim signoff/fintank.toml pn_low` and `pn_high` (extracted core with schematic
bias and buffer, development runs), worst of codes 0, 8 and 15:

| Band, corner | pn_dbc | Without tail and fc | F0 | F | fc, tail (pair) | Q | V0 | R |
|---|---|---|---|---|---|---|---|---|
| low, tt (code 8) | -100.14 | -118.35 | 4.96 | 6.78 | 47 MHz (250 MHz) | 8.10 | 0.538 V | 299.5 ohm |
| low, ff_hot (code 8) | -100.75 | -117.83 | 4.67 | 6.44 | 36 MHz (181 MHz) | 8.03 | 0.597 V | 311.2 ohm |
| low, ss_cold (code 8) | -99.52 | -118.63 | 4.95 | 6.81 | 58 MHz (297 MHz) | 7.98 | 0.460 V | 281.8 ohm |
| high, tt (code 15) | -96.61 | -115.22 | 3.90 | 5.15 | 54 MHz (302 MHz) | 6.76 | 0.420 V | 183.3 ohm |
| high, ff_hot (code 15) | -97.17 | -114.74 | 3.82 | 5.05 | 42 MHz (233 MHz) | 6.91 | 0.474 V | 196.5 ohm |
| high, ss_cold (code 15) | -95.77 | -115.17 | 3.75 | 5.01 | 64 MHz (348 MHz) | 6.44 | 0.344 V | 167.2 ohm |

Every row misses -108 dBc/Hz by 7 to 12 dB, and the flicker corner alone costs 16 to 18 dB at
1 MHz. Without the tail term and the corner the estimate sits 6.7 to 10.6 dB below the limit. Of F0, the pair at the balanced
bias point gives 2.8 to 5.3, the tank's resistors 0.72 to 0.89, the banks 0.08 to 0.23 and the
varactors below 0.05. The passive groups add up to about 1, as they must. The pair's share is
pessimistic, because `.noise` holds the pair at balance, where its gm is largest, for the whole
cycle. The model bench at tt gives -100.11 and -96.39 dBc/Hz with the same F and fc (development
run).

### Failures met

- **Tank noise counted twice.** ngspice 45 prints each resistor's noise as a total and again as
  its `_thermal` and `_1overf` parts, and each BSIM4 device's as a total and as `.id`, `.1overf`,
  `.rd`, `.rs`, `.rg`, `.igs`, `.igd`, `.igb` and the body resistors. The pattern that summed the
  transformer's resistors matched both the total and `_thermal`, so F was halved and every
  estimate, the model's included, was 3 dB optimistic. The reader now keeps one entry a device,
  refuses a part it does not know, and checks that the totals add up to `onoise_spectrum` within 1%
  in power.
- **F against the transformer alone.** The old F divided the total by the transformer's resistor
  noise, while Ps used R with the banks' and varactors' loss in it. Their noise was counted as
  excess noise and their loss as tank loss. F is now referred to 4 k T / R with the same R.
- **No per-device entries in a sweep.** A `.noise` sweep without the points-per-summary argument
  writes only `inoise_spectrum` and `onoise_spectrum`. The sweeps end in `1`.
- **Tail gamma at 1 GHz.** Taken from the top of the sweep, gamma gm read 1% high, because the tail
  node's capacitance makes the test current and the channel noise see different transfers there.
  It is taken at 100 MHz.
