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
- **Band ends moved by the compact core and its leads.** The compact drawing changed the extracted
  capacitance, and the leads add to each winding. With the first-cut anti-parallel MIMs the tops
  cleared their targets by only 1.2% (low band, 2.428 GHz) and 1.0% (high band, 3.635 GHz) at
  ss_cold, while the bottoms cleared theirs by 3.8% and 4.5% at ff_hot (cover benches, development
  runs). The model from the 16-code `.ac` at ss_cold and ff_hot, with the cover benches' ratio to it,
  balanced both ends of each band at 48 fF less on the primary and 32 fF less on the secondary
  (differential), so the MIMs went from 11.27 to 10.75 um and from 12.56 to 12.24 um in the schematic
  and the layout together. The cover benches then gave 2.476, 1.942, 3.729 and 2.901 GHz, 2.9 to 3.6%
  inside every target, and the largest code step rose from 2.156 to 2.248% at ss_cold.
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
  to 5 mA a tail through a fraction of a micron of metal. Each tail's source bar now has metal 3
  over its metal 2 and drops into two 2.6 um metal 4 VSS straps. The widths were first chosen by
  hand. The Current density section below now checks every one against the kit's limits.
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
- **Tank leads 4 to 8% of each winding.** The core drawn with one axis ran the primary's wires
  132 um and the secondary's 219 um to fixed MIMs at the far end, single-ended to VSS. We redrew it
  with the windings side by side, each mirrored about its own axis, the fixed MIMs in anti-parallel
  across the winding directly behind the pins, the banks behind them and the pair beneath the bank.
  The lead model below gives 13.6 and 12.6 pH and 0.137 and 0.127 ohm across the primary and the
  secondary. With one axis and the banks stacked, the lower winding's leads would pass the upper
  bank and add about 76 pH once weighted, above the secondary's 62 pH budget.
- **MIM too close to the VTUNE strap.** The secondary's upper fixed MIM sat 0.7 um from the metal 3
  VTUNE strap (capm.11 asks 1.34 um to unrelated metal 3, capm.2b_a 1.2 um from its bottom plate).
  Both fixed rows moved down, to 12.5 and 27.5 um from the edge once the strap was widened to 4.2 um.
- **VTUNE line on a decoupling MIM.** The VTUNE line, first 2 um of metal 4 at x = -10 um, overlapped
  the top plate of bit 0's code-line decoupling (met4.2). It now runs 1.6 um wide at x = -9.6 um.
- **Via 4 outside the sheet.** The fixed MIMs' top-plate via 4 rows reached past the inner edge of
  their metal 5 sheet (m5.3 asks 0.31 um of enclosure). Each row now stops 0.4 um inside the sheet.
- **Code and bias lines through every row.** With each winding's code and bias lines ending at
  their own bank row, the planted fault that swaps bits 1 and 2 of the secondary would leave bit 1's
  row with no line to reach. Every code and bias line now runs through all four rows, as in the
  earlier drawing.
- **Tail to pair through 15 via 2 cuts.** The five metal 3 columns from the tail's drains to the
  pair's sources ended in 15 and 20 via 2 cuts, 0.43 mA a cut at code 7 against 0.227 mA. The
  columns are now 1.4 um wide with 60 cuts at each end.
- **VTUNE return in series with the varactors.** A 3 um VTUNE strap and 0.4 um gate bars put about
  3.6 ohm in series with the primary's varactors, 0.11 ohm across the winding at code 0 once
  weighted. The strap is now 4.2 um, the upper gate bar lies under it along its whole length, and
  the lower bar and its ends are 1.8 and 2 um wide, which gives 1.5 ohm.
- **Two-cut via 2 on every bank row.** The switch nodes reached the bottom plates through one
  0.4 by 1.0 um via 2, and bit 3's switch strips had three via 1 cuts each, against 4.85 mA rms at
  code 15 on the secondary. Each switch bar now has metal 3 over its whole length with via 2 along
  it (84 cuts on bit 3) and five via 1 cuts a strip.
- **Pair drain bars over the DC limit.** Each drain bar carries half of a 6.5 mA tail at code 7 to
  its exit, 2.6 mA/um on 1.26 um of metal 2 against 1.32 mA/um at 110 C. The bars are now metal 2
  and metal 3 with via 2 along them. The gate ties that used metal 3 across the pair moved to
  metal 4, so the code and bias lines now come up beside the pair and cross above it on metal 3,
  and the pair moved 9 um down to make room. Both bars are 1.26 um and have three via 1 cuts a strip,
  up from two.
- **Metal 3 islands under the gate ties.** Moving the ties to metal 4 left 0.4 um metal 3 landings at
  the gate bars (met3.6, 0.24 um2 minimum area). Each landing is now 0.6 by 0.5 um.
- **Code lines cut after the reroute.** LVS found 20 bias resistors in the layout against 24 and the
  code lines short of one bank's switches, because the control tracks stopped 8 um beyond each axis
  while the lines beside the pair came up 20 to 22 um out. The tracks now run 23 um beyond each axis.
- **Planted pair fault did not apply.** The first whole run after the strip change failed its fault
  check because the patch's context no longer matched the script. Both core fault patches were made
  again from the final script and checked on a copy. The drain-via slip fails LVS and the swapped
  bits still match.
- **Tail source bar beside the gate via.** With 8 um fingers the tail's metal 3 source bar was
  3.5 um wide and came 0.38 um from the metal 3 landing of the tail's gate via, where met3.3d and
  m3.3cd ask 0.4 um next to metal 3 over 3 um wide. With 6 um fingers the bar is 2.5 um wide and the
  same 0.38 um gap meets the 0.3 um rule. Tails with wider fingers must move the landing down again.

## Lead model

Extraction is capacitance only, so the series resistance and inductance of the tank wiring are
simulated from `ip/fintank_leads.spice`, one R and one L a pin between the winding pin and the
core's own node. The figures below are hand calculations from the drawn geometry of the layout at
this section's commit.

- Each winding is a trunk of two metal 5 sheets, P and N, from the pins at the edge to the pair's
  drain exits 93 um in. Each capacitor taps off at its own depth through its own branch.
- The trunk's inductance is the loop inductance 2(Ls - M) of two parallel bars of the pin's width
  (12 um, 1.26 um thick, 21.2 um centre to centre), from Grover's partial self and mutual inductance
  of parallel bars. We take it from the pin to each depth and difference it, which keeps the mutual
  terms between segments. The sheets are 70 and 74 um wide below the pins, so this overstates L.
- The trunk's resistance uses metal 5 at 0.0285 ohm/sq with the current spreading at 45 degrees
  from the pin to the sheet's full width. Branches use 0.125 ohm/sq on metal 1 and 2, 0.047 on metal
  3 and 4, and 4.5, 3.41, 3.41 and 0.38 ohm a cut of via 1 to via 4 (the kit's typical r+c deck).
  A bank row's bottom plates feed their units all along the row, so a third of the row counts.
- A capacitor C_i behind a small series impedance Z_i adds Z_i (C_i/C)^2 in series with the whole
  capacitance C, because the winding's admittance is the sum of jwC_i/(1 + jwC_i Z_i), which is
  jwC - w^2 sum(C_i^2 Z_i) to first order. A trunk segment carries the current of every capacitor
  beyond it, so it counts with (C_beyond/C)^2. R and L are weighted the same way.
- Capacitances are differential and come from the schematic. MIMs are 2.0 fF/um2 and 0.19 fF/um of
  edge. A bank bit that is on counts as its two MIMs in series, and one that is off as a fifth of
  that. The varactor and the rest (pair, n-wells and wiring) are the architecture's mid-code totals
  (C1 1.25 pF, C2 1.42 pF) less the fixed MIMs and the bank: 170 fF and 147 fF on the primary, 190
  and 110 fF on the secondary. The rest is put at the far end, at the pair exits.
- We compute codes 0 and 15 and keep the larger figure of each. The bank's share peaks at code 15,
  the varactor's at code 0.

| Winding | L across (pH) | Budget (pH) | R across (ohm) | Budget (ohm) | Per pin in the model |
|---|---|---|---|---|---|
| Primary | 13.6 | 50 | 0.137 | 0.35 | 6.8 pH, 0.069 ohm |
| Secondary | 12.6 | 62 | 0.127 | 0.44 | 6.3 pH, 0.064 ohm |

Both are inside their budgets with room for the model's error of about a third (18 pH and 0.18 ohm
at worst on the primary). The tables were worked out for the first-cut fixed MIMs (11.27 and 12.56 um). The retrim
to 10.75 and 12.24 um takes 9% and 5% off those MIMs and about 3% off each winding's capacitance,
which moves the shares by a few percent. We did not work the tables again, and the model keeps
the values above.

The model holds the kit's typical sheet and via resistance at every corner. Its high-resistance
files raise metal 5 by 18% and the lower metals by 11 to 13%, and the vias by up to 2.63 times
(via 1). Across the primary the metal 5 sheets make 37 of the 134 mohm at code 15, so even with
every other part 2.63 times higher the primary stays below 0.30 ohm, inside its 0.35 ohm budget.
The benches at ss_cold see the typical figure. Two thirds of the trunk's inductance and most of its resistance sit in
the first 23 um, between the pins and the lower fixed MIM. The bank's bit 3 row and the VTUNE strap are the
largest branches. The tables give code 15, with the totals at code 0 below them. L and R are across
the winding, both sides together, after weighting. A sheet segment's share is that of everything
beyond it and a branch's is its own. Cuts are counted on one side from the GDS.

| Primary segment | Length (um) | Width (um) | Layer | Cuts | Share at code 15 | L (pH) | R (mohm) |
|---|---|---|---|---|---|---|---|
| Sheets, 0.0 to 7.2 um in | 7.2 | 19.2 | metal 5 | | 1.000 | 2.38 | 21.38 |
| Sheets, 7.2 to 7.7 um in | 0.5 | 26.9 | metal 5 | | 0.888 | 0.18 | 0.75 |
| Sheets, 7.7 to 22.6 um in | 15.0 | 42.3 | metal 5 | | 0.716 | 4.99 | 10.35 |
| Sheets, 22.6 to 34.7 um in | 12.1 | 69.3 | metal 5 | | 0.543 | 2.63 | 2.92 |
| Sheets, 34.7 to 46.7 um in | 12.0 | 70.2 | metal 5 | | 0.305 | 0.85 | 0.91 |
| Sheets, 46.7 to 58.7 um in | 12.0 | 70.2 | metal 5 | | 0.186 | 0.32 | 0.34 |
| Sheets, 58.7 to 70.7 um in | 12.0 | 70.2 | metal 5 | | 0.126 | 0.15 | 0.16 |
| Sheets, 70.7 to 93.4 um in | 22.7 | 70.2 | metal 5 | | 0.097 | 0.17 | 0.17 |
| Varactors and VTUNE strap (170 fF, 7 um in) | 27 + 74.9 | 8, 4.2 | metal 5, metal 3 | 14 via 4, 232 via 3, 144 via 2, 756 via 1 | 0.112 | 0.43 | 19.22 |
| Fixed MIM, P side (263 fF, 8 um in) | 9.5 | 11.27 | metal 3 | 5 via 4 on the plate, 432 via 3 and 24 via 4 on the strap | 0.173 | 0.08 | 4.36 |
| Fixed MIM, N side (263 fF, 23 um in) | 9.5 | 11.27 | metal 3 | 5 via 4 on the plate, 432 via 3 and 24 via 4 on the strap | 0.173 | 0.08 | 4.36 |
| Bank bit 3 row (362 fF, 35 um in) | 67.2 | 6.94 | metal 3 | 8 via 4, 84 via 2, 45 via 1 | 0.238 | 1.10 | 38.51 |
| Bank bit 2 row (181 fF, 47 um in) | 33.6 | 6.94 | metal 3 | 4 via 4, 69 via 2, 25 via 1 | 0.119 | 0.14 | 11.34 |
| Bank bit 1 row (90 fF, 59 um in) | 16.8 | 6.94 | metal 3 | 2 via 4, 63 via 2, 15 via 1 | 0.060 | 0.02 | 4.12 |
| Bank bit 0 row (45 fF, 71 um in) | 8.4 | 6.94 | metal 3 | 1 via 4, 60 via 2, 10 via 1 | 0.030 | 0.00 | 1.60 |
| Pair drain bars and exits (147 fF, 93 um in) | 10 | 1.26, 1.1 | metal 2, metal 3 | 24 via 1, 23 via 2, 21 via 3, 4 via 4 | 0.097 | 0.07 | 13.87 |
| **Across the winding, code 15** | | | | | | **13.6** | **134** |
| **Across the winding, code 0** | | | | | | **9.4** | **137** |

| Secondary segment | Length (um) | Width (um) | Layer | Cuts | Share at code 15 | L (pH) | R (mohm) |
|---|---|---|---|---|---|---|---|
| Sheets, 0.0 to 7.2 um in | 7.2 | 19.2 | metal 5 | | 1.000 | 2.38 | 21.38 |
| Sheets, 7.2 to 7.3 um in | 0.1 | 26.5 | metal 5 | | 0.890 | 0.04 | 0.17 |
| Sheets, 7.3 to 22.3 um in | 15.0 | 41.6 | metal 5 | | 0.703 | 4.78 | 10.15 |
| Sheets, 22.3 to 34.5 um in | 12.2 | 68.8 | metal 5 | | 0.515 | 2.40 | 2.69 |
| Sheets, 34.5 to 46.5 um in | 12.0 | 74.2 | metal 5 | | 0.274 | 0.69 | 0.69 |
| Sheets, 46.5 to 58.5 um in | 12.0 | 74.2 | metal 5 | | 0.154 | 0.22 | 0.22 |
| Sheets, 58.5 to 70.5 um in | 12.0 | 74.2 | metal 5 | | 0.094 | 0.08 | 0.08 |
| Sheets, 70.5 to 93.4 um in | 22.9 | 74.2 | metal 5 | | 0.063 | 0.07 | 0.07 |
| Varactors and VTUNE strap (190 fF, 7 um in) | 27 + 79.2 | 8, 4.2 | metal 5, metal 3 | 14 via 4, 232 via 3, 162 via 2, 852 via 1 | 0.110 | 0.44 | 19.26 |
| Fixed MIM, P side (325 fF, 7 um in) | 9.5 | 12.56 | metal 3 | 6 via 4 on the plate, 480 via 3 and 28 via 4 on the strap | 0.187 | 0.08 | 5.01 |
| Fixed MIM, N side (325 fF, 22 um in) | 9.5 | 12.56 | metal 3 | 6 via 4 on the plate, 480 via 3 and 28 via 4 on the strap | 0.187 | 0.08 | 5.01 |
| Bank bit 3 row (418 fF, 34 um in) | 71.2 | 7.44 | metal 3 | 8 via 4, 84 via 2, 45 via 1 | 0.241 | 1.12 | 39.28 |
| Bank bit 2 row (209 fF, 46 um in) | 35.6 | 7.44 | metal 3 | 4 via 4, 69 via 2, 25 via 1 | 0.121 | 0.14 | 11.60 |
| Bank bit 1 row (104 fF, 58 um in) | 17.8 | 7.44 | metal 3 | 2 via 4, 63 via 2, 15 via 1 | 0.060 | 0.02 | 4.22 |
| Bank bit 0 row (52 fF, 70 um in) | 8.9 | 7.44 | metal 3 | 1 via 4, 60 via 2, 10 via 1 | 0.030 | 0.00 | 1.64 |
| Pair drain bars and exits (110 fF, 93 um in) | 10 | 1.26, 1.1 | metal 2, metal 3 | 24 via 1, 23 via 2, 21 via 3, 4 via 4 | 0.063 | 0.03 | 5.98 |
| **Across the winding, code 15** | | | | | | **12.6** | **127** |
| **Across the winding, code 0** | | | | | | **8.1** | **121** |

## Current density

Every tail and VSS segment, via array and tank strap of the drawn core is checked against the kit's
limits from its technology LEF (sky130_fd_sc_hd nom), which are given at 90 C. We take them to 110 C
with Black's equation, an activation energy of 0.9 eV and a current exponent of 2, so that the
lifetime stays that of 90 C. That scales every limit by exp(-(0.9 eV/2k)(1/363 K - 1/383 K)) = 0.472.
The LEF gives vias a DC limit only, so we apply it to rms current as well, and we scale the metals'
rms limits by the same factor. Both are conservative. Density is mA/um for metal and mA a cut for
vias. Cut counts were taken from the GDS.

The tail current at code c is the code-4 figure times (4 + c)/8. The bias bench gives 4.729 mA at
code 4 at ff_hot and 4.451 mA at tt (`signoff sim signoff/fintank.toml bias`, schematic of
fintank_bias, development runs), so ff_hot sets the currents. The benches run 4.14 mA on the
primary at code 3 and 2.96 mA on the secondary at code 1, and code 7 gives 6.50 mA (the bench's own
code-7 figure is 6.38 mA). These figures are from the bias cell as first built. With its mirror
chain at L 4 the bias bench gives 4.617 mA at code 4 and 6.251 mA at code 7 at ff_hot (`make check`
at c943b10), so the currents below stay on the safe side. The table sizes for code 7. One tail's current stays in its own winding's
pair, tail, straps and half of the VSS bus. Only the two straps to the VSS pins carry both tails,
13.0 mA, which they share.

| Item | Layer | Width or cuts | Current (mA) | Density | Limit at 110 C |
|---|---|---|---|---|---|
| Tail source strips | via 1 | 91 cuts | 6.50 | 0.071 | 0.137 |
| Tail drain strips | via 1 | 84 cuts | 6.50 | 0.077 | 0.137 |
| Tail source bar, metal 3 part (72%) | metal 3 | 2.5 um | 2.34 | 0.935 | 3.210 |
| Tail source bar, metal 2 part (28%) | metal 2 | 2.6 um | 0.91 | 0.351 | 1.322 |
| Tail source bar to metal 3 | via 2 | 372 cuts | 6.50 | 0.017 | 0.227 |
| Tail source to VSS straps | via 3 | 50 cuts | 6.50 | 0.130 | 0.227 |
| Tail drain bar | metal 2 | 2.6 um | 1.30 | 0.500 | 1.322 |
| Tail to pair, five columns | metal 3 | 7 um | 6.50 | 0.929 | 3.210 |
| Tail to pair, lower via arrays | via 2 | 90 cuts | 6.50 | 0.072 | 0.227 |
| Tail to pair, upper via arrays | via 2 | 60 cuts | 6.50 | 0.108 | 0.227 |
| Pair source bar | metal 2 | 2 um | 1.30 | 0.650 | 1.322 |
| Pair source strips | via 1 | 100 cuts | 6.50 | 0.065 | 0.137 |
| Pair drain strips, one side | via 1 | 24 cuts | 3.25 | 0.135 | 0.137 |
| Pair drain bar, metal 2 part (30%) | metal 2 | 1.26 um | 0.98 | 0.774 | 1.322 |
| Pair drain bar, metal 3 part (70%) | metal 3 | 1.1 um | 2.28 | 2.069 | 3.210 |
| Pair drain bar to metal 3 (A bar) | via 2 | 108 cuts | 3.25 | 0.030 | 0.227 |
| Pair drain exit | via 2 | 23 cuts | 3.25 | 0.141 | 0.227 |
| Pair drain exit | via 3 | 21 cuts | 3.25 | 0.155 | 0.227 |
| Pair drain exit | via 4 | 4 cuts | 3.25 | 0.813 | 1.175 |
| Winding VSS strap, each of two | metal 4 | 2.6 um | 3.25 | 1.250 | 3.210 |
| Winding VSS strap to bus, each | via 3 | 45 cuts | 3.25 | 0.072 | 0.227 |
| VSS bus | metal 3 | 4 um | 6.50 | 1.626 | 3.210 |
| VSS strap to pin, each of two, both tails | metal 4 | 2.6 um | 6.50 | 2.501 | 3.210 |
| VSS bus to strap, each, both tails | via 3 | 45 cuts | 6.50 | 0.144 | 0.227 |

The rms current of a tank strap is w C V/sqrt(2) with 0.45 V peak a side, at 3.75 GHz for the fixed
MIMs, the varactors and the pins (code 0), and at 2.9 GHz for the bank at code 15, the highest
frequency at which the whole bank is on. A fixed MIM sits across the winding and sees twice the side
swing. The varactor is taken at its full oxide capacitance (300 and 340 um by 0.25 um at 8.3 fF/um2,
623 and 706 fF). The pin carries the whole winding's current, twice the differential capacitance per
side. Capacitances come from the schematic.

| Item | Layer | Width or cuts | Current (mA rms) | Density | Limit at 110 C |
|---|---|---|---|---|---|
| Primary winding pin and sheet | metal 5 | 12 um | 17.64 | 1.470 | 10.546 |
| Primary fixed MIM top plate to sheet | via 4 | 5 cuts | 3.59 | 0.718 | 1.175 |
| Primary fixed MIM bottom-plate strap | metal 3 | 10.75 um | 3.59 | 0.334 | 7.034 |
| Primary fixed MIM strap to sheet | via 4 | 24 cuts | 3.59 | 0.150 | 1.175 |
| Primary fixed MIM strap to sheet | via 3 | 416 cuts | 3.59 | 0.009 | 0.227 |
| Primary varactor channel to sheet | via 4 | 14 cuts | 4.67 | 0.333 | 1.175 |
| Primary varactor channel | via 3 | 232 cuts | 4.67 | 0.020 | 0.227 |
| Primary varactor channel | via 2 | 144 cuts | 4.67 | 0.032 | 0.227 |
| Primary varactor strips | via 1 | 756 cuts | 4.67 | 0.006 | 0.137 |
| Primary varactor upper gate bar to strap | via 2 | 81 cuts | 2.33 | 0.029 | 0.227 |
| Primary varactor gate joins to strap, each | via 2 | 50 cuts | 1.17 | 0.023 | 0.227 |
| Primary varactor lower gate bar | metal 2 | 1.78 um | 1.17 | 0.655 | 2.880 |
| Primary VTUNE strap | metal 3 | 4.2 um | 4.67 | 1.111 | 7.034 |
| Primary bank bit 3 unit tops, each | via 4 | 1 cuts | 0.52 | 0.525 | 1.175 |
| Primary bank bit 3 bottom plates | metal 3 | 6.94 um | 4.20 | 0.605 | 7.034 |
| Primary bank bit 3 switch bar to metal 3 | via 2 | 84 cuts | 4.20 | 0.050 | 0.227 |
| Primary bank bit 3 switch bar, metal 3 part | metal 3 | 1.45 um | 4.20 | 2.895 | 7.034 |
| Primary bank bit 3 switch strips, b side | via 1 | 40 cuts | 4.20 | 0.105 | 0.137 |
| Secondary winding pin and sheet | metal 5 | 12 um | 20.11 | 1.676 | 10.546 |
| Secondary fixed MIM top plate to sheet | via 4 | 6 cuts | 4.63 | 0.772 | 1.175 |
| Secondary fixed MIM bottom-plate strap | metal 3 | 12.24 um | 4.63 | 0.378 | 7.034 |
| Secondary fixed MIM strap to sheet | via 4 | 28 cuts | 4.63 | 0.165 | 1.175 |
| Secondary fixed MIM strap to sheet | via 3 | 464 cuts | 4.63 | 0.010 | 0.227 |
| Secondary varactor channel to sheet | via 4 | 14 cuts | 5.29 | 0.378 | 1.175 |
| Secondary varactor channel | via 3 | 232 cuts | 5.29 | 0.023 | 0.227 |
| Secondary varactor channel | via 2 | 162 cuts | 5.29 | 0.033 | 0.227 |
| Secondary varactor strips | via 1 | 852 cuts | 5.29 | 0.006 | 0.137 |
| Secondary varactor upper gate bar to strap | via 2 | 92 cuts | 2.64 | 0.029 | 0.227 |
| Secondary varactor gate joins to strap, each | via 2 | 50 cuts | 1.32 | 0.026 | 0.227 |
| Secondary varactor lower gate bar | metal 2 | 1.78 um | 1.32 | 0.743 | 2.880 |
| Secondary VTUNE strap | metal 3 | 4.2 um | 5.29 | 1.259 | 7.034 |
| Secondary bank bit 3 unit tops, each | via 4 | 1 cuts | 0.61 | 0.606 | 1.175 |
| Secondary bank bit 3 bottom plates | metal 3 | 7.44 um | 4.85 | 0.651 | 7.034 |
| Secondary bank bit 3 switch bar to metal 3 | via 2 | 84 cuts | 4.85 | 0.058 | 0.227 |
| Secondary bank bit 3 switch bar, metal 3 part | metal 3 | 1.45 um | 4.85 | 3.342 | 7.034 |
| Secondary bank bit 3 switch strips, b side | via 1 | 40 cuts | 4.85 | 0.121 | 0.137 |

Every entry is within its limit. The tightest are the pair's drain via 1 (0.135 against 0.137 mA a
cut), the bank switch's via 1 on the secondary (0.121 against 0.137) and the two metal 4 straps that
take both tails to the VSS pins (2.501 against 3.210 mA/um). Every tail entry is below 60% of its
limit, the highest being its via 3 into the straps (0.130 against 0.227).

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
- **Crossings of the compact core.** Run again on the compact core with its leads, its L 0.75 tails
  and the bias cell's L 4 mirror chain, every row was met at all four crossings. The largest code
  step is 2.261% at ss_hot, the low band's top 2.476 GHz at ss_hot, the calibration error at most
  1.162% (ss_hot) and the bias cell's tail gate settles in 8.58 ns at worst (crossings run at
  4dc826b, extracted core).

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
- **Tail current noise from a weak-inversion mirror.** The reference and DAC nfets at L 1 ran at
  gm/ID 18, and the tail's diode at L 0.5 was one 4 um finger, so the mirror chain made nearly all of
  the tail current's noise at 1 MHz, which the pushing turns into phase noise (phase-noise note
  below). The reference, DAC, buffer and VCAL sinks now run at L 4 with 2.8 um fingers (gm/ID near 7),
  and the keep-alive at L 8 to stay a trickle at the higher gate voltage. The code-4 tail at ss_cold
  rose from 4.12 to 4.25 mA and its gate settled in 4.5 ns instead of 5.3 ns (bias bench, development
  runs).
- **Tail gate settling of 11.5 to 12.4 ns at L 1.** A tail and diode at L 1 and the same W/L quarter
  the flicker current but quadruple the gate capacitance, which the output mirror charges with only
  I_tail/24 at code 0. W 120 at L 1 still took 10.4 ns at ff_hot. The tail and its diode are at
  L 0.75 with the original W/L (W 144 and 6 um), which settles in 7.4 to 7.8 ns.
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

- **Running by itself with no input.** With a dead tank the buffer's outputs rest balanced, and the
  first stage's clock pair sits exactly at balance, so the divider runs by itself. The divider bench
  now has a third divider with its input at rest. DIV ran at 404 MHz at ss_cold, 442 MHz at tt and
  493 MHz at ff_hot, and at 364 to 482 MHz at the four crossings (divider bench, schematic,
  development runs). The counter was timed for 270 MHz, so such a count was undefined.
- **A clock-bias offset does not hold it.** We tried three ways of holding DIV static, all in
  development runs of the divider bench at tt, ss_cold and ff_hot. First, with KN held below KP
  (ideal sources), stage 1 still ran at 88, 150 and 190 mV at tt and stopped only near 200 mV,
  because a latch holds against opposing data only above 140 to 200 mV over the corners while the
  stage-1 clock swings just 0.35 V a side at 4.3 GHz at ff_hot. At ff_hot 150 mV miscounted the
  1.7 GHz input (ratio error 8) with the idle divider still running, and 200 to 300 mV held it but
  broke the 1.7 GHz division. Second, giving each latch its own coupling capacitors with its hold
  gate above its track gate still ran at 150 mV. A held stage 1 does not stop stages 2 to 4 either,
  because their AC-coupled clocks relax to balance within about 2 ns. Third, a signal detector that
  gated DIV worked at tt and ss_cold but missed the 4.3 GHz input at ff_hot, where the preamplifier
  gives only 0.2 V a side. The random offsets, from the kit's mismatch figures and a 40-seed
  Monte Carlo, are 11.8 mV (1 sigma) on the stage-1 clock pair and 5.8 mV on the preamplifier pair.
  We left the divider as it is and made the logic count its free-running DIV for certain (Model and
  calibration). The divider bench bounds the idle DIV between 300 and 555 MHz.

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
- **Other tone searched at exactly 1.5.** The run posts looked for the other tone within 3 bins of
  1.5 or 1/1.5 times the wanted tone, so a tone at a mode ratio of 1.485 went unseen, and a high
  band started in the low mode searched near 1.4 GHz and passed. The other tone is now the largest
  peak within 5% of the model's other mode, and every run post prints `wrong_band`, whose row fails
  a frequency on the wrong side of 2.7 GHz for its band. The first version raised in the post
  instead. signoff counts a post that exits with an error as a run with no value, not as a failing
  row, so the planted fault with the band decode crossed was not counted as caught (clean-clone
  `.ci/run` at f92ad60).
- **The FFT figures were spurs, not the floor.** With a floor estimated from the window's median and
  from the resampling error (linear against cubic resampling), most run benches' figures are
  measured tones about 110 dB down (post scripts replayed on the run folders of 75ce54a). In the
  high band they sit at the wanted tone less 1.0 and 1.1 GHz, on multiples of 100 MHz, where REF's
  edges make ngspice cut its step, so we take them to be numerical. In the low band the tone sits
  at exactly 1.5 times the wanted one, which is also three times the first divide-by-2 output,
  and moves from 99.6 to 110.0 dB with mismatch. We have not simulated either further. Where no
  tone stands 15 dB above the floor, the post prints the figure as a bound (`reject_bound = 1`).
- **A record cut short was measured.** A waveform cut at 300 ns and measured over 105 to 530 ns
  gave a frequency and a tone ratio, because the interval was clipped to the samples. Every
  measurement interval must now lie inside the record, and the posts take its end from the
  deck's own stop time. The model's driven runs end on the 1 ps step nearest their stop, up to
  0.5 ps short, so they clip their stop to the last sample after checking that it lies within one
  step.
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
  (flow bench, development run). The counter now runs on DIV over 4 (below), where its worst setup
  slack is 2.868 ns at ss_n40C_1v60.
- **Rejection as a conductance ratio.** The model printed 20 log of the other mode's loss over half
  the saturated pair's conductance (9 dB in the high band) beside an FFT tone ratio of 30 dB, two
  different quantities. It now gives the other mode's envelope decay in dB/ns. The running pair
  offers the other mode minus half the wanted mode's conductance on its own port, and the other
  mode's zero phase at its own port then gives its net conductance and capacitance. A first version
  took the other mode at the running pair's port, where it shows no clean resonance, and read 22 to
  41 dB/ns in the low band, against 10 to 11 dB/ns at its own port (model bench at tt, development
  runs). The second agrees within 3.2% with an ngspice ring-down of the transformer with ideal
  loads and a negative conductance across the primary (`tests/test_model.py`).
- **A high band held in the low mode.** The count range was 1.7 to 4.3 GHz for both bands, so the
  low mode in the high band passed and the search ended at code 0. Each band's count must now lie
  on its own side of 2.7 GHz (864 counts). The high band's code 15 at VCAL is lowest at ss_cold,
  2.728 GHz in the model, 1% above the split (model bench at 75ce54a).
- **A free-running divider counted by a counter timed for 270 MHz.** With the divider left as it
  is (Divider), the logic must count its free-running DIV for certain. A divide-by-4 prescaler now
  feeds the counter, and only its three flops and reset synchroniser run at the DIV pin's rate,
  timed for 555 MHz (1.8 ns), with 0.397 ns of setup slack at ss_n40C_1v60 (flow bench,
  development run). The window grew from 256 to 1024 REF cycles to keep 1.6 counts per unit, so
  the longest calibration in the logic bench grew from 1653 to 6280 REF cycles (125.6 us). A dead
  tank at 360 to 490 MHz counts 1843 to 2509 against the range's top of 1376. The first prescaler
  reset its divide flops asynchronously and missed the removal check by 0.087 ns at ss_n40C_1v60,
  where the kit's removal time is 0.83 ns. Only its synchroniser keeps the asynchronous reset now,
  and the first divide flop is cleared through its data input, which gave 0.179 ns slow and
  0.134 ns fast. The worst calibration error at tt rose from 0.997% to 1.120% (cal bench, development
  runs), because at 2.400 GHz codes 1 and 2 now count within one count of the same error, and
  count quantisation keeps code 1.
- **An end-code case that assumed a tie.** A logic bench case with DIV at 2.71 GHz in the high band
  expected the search to end at code 0. Every code then gives the same DIV, and the last compare
  weighs codes 0 and 1 by counts that differ only by the clock's phase, so with the longer window it
  kept code 1. The case now accepts code 0 or 1 at the low end, as the 1.71 GHz case does.
- **START without a synchroniser.** START fed the edge detect directly. It now passes two flops in
  REF, which delays the answer to 2 to 3 REF cycles. The logic bench first read the previous
  calibration's status one cycle after START, so it now waits for the synchroniser.


## Phase-noise estimate

The pn benches and the model give a Leeson estimate (D. B. Leeson, *A simple model of feedback
oscillator noise spectrum*, Proceedings of the IEEE, 1966), not a periodic noise analysis:

    L(fm) = 10 log10[ (2 F k T / Ps) (1 + (f0 / (2 Q fm))^2) (1 + fc / fm) ],   Ps = V0^2 / (2 R)

V0 is the differential peak swing of the transient, and R and Q come from an `.ac` of the port with
both tails off. R therefore holds every passive loss on the port: transformer, banks, varactors,
buffer input and any lead model placed between the transformer and the core. The 1/f² part and the
1/f³ part come from different mechanisms, which we estimate separately and add at 1 MHz.

### White part

- **Noise factor.** `.noise` of the running core at the balanced bias point, with the port's test
  current source as the input, gives `inoise_spectrum`, the total noise current at the port.
  F0 = inoise^2 / (4 k T / R) at the corner's temperature. No device is named, so the noise of the
  leads lands in F0 and their loss in R.
- **Tail term.** At the balanced bias point the tail's noise is common mode and drops out of
  `.noise`, while the switching pair mixes the tail's noise near 2 f0 down beside the carrier. We
  add the tail's term of Rael and Abidi (*Physical processes of phase noise in differential LC
  oscillators*, Custom Integrated Circuits Conference, 2000, section on the tail current source):
  F = F0 + gamma (4/9) gm,tail (R / 2). gamma gm,tail is the tail's channel noise S_id / (4 k T),
  from the tail's `id` entry in a `.noise` of its own node at 100 MHz. The paper's R is the
  resistance of one side, drain to centre tap, which is half of the differential R of the port.

L_white is the Leeson formula with this F and fc = 0.

We could not reach the paper's text with our tools, so the reading of R is ours. Their pair term
4 gamma I R / (pi V0) and the current-limited swing V0 = 4 I R / pi fit a centre-tapped NMOS tank
only with V0 differential and R per side. Counting the sidebands of a hard-switching pair ourselves
(fundamental and third harmonic of the switching) gives 32 / (9 pi^2) = 0.36 in place of 4/9 = 0.44
on the same R. We keep the paper's coefficient, the larger one.

### Slow tail noise through the pushing

The tail's slow noise reaches the phase by AM-to-FM conversion. A slow change of the pair's current
changes the swing, and the swing-dependent average capacitance of the varactors and of the pair
moves the frequency (E. Hegazi and A. A. Abidi, *Varactor characteristics, oscillator tuning curves,
and AM-FM conversion*, IEEE Journal of Solid-State Circuits, 2003). With the pushing K = df/dI and
the density S_i of the current that the pair draws in total, the frequency noise is K^2 S_i
(Hz^2/Hz), and as narrow-band FM

    L_push(fm) = K^2 S_i(fm) / (2 fm^2)

Leeson's corner is then the one that adds this to the white estimate at fm = 1 MHz:

    fc = fm L_push(fm) / L_white(fm),   so that   L_white (1 + fc / fm) = L_white + L_push

- **Pushing.** One transient deck holds four copies of the oscillator at the bench's code, each from
  the same 1 mV kick, so that their time steps match. One copy runs as it is. One has a DC current of
  4% of the tail's nominal current drawn from the tail node to VSS, which adds to what the pair
  carries because the tail device still sinks its own. One has the same current fed into the tail
  node. K is the central difference of their frequencies, each from the rising zero crossings,
  taken in two windows (160 to 210 ns and 210 to 260 ns) after the amplitude and VCAL have settled
  and averaged. The varactor swing is rectified onto VCAL, which settles with about 45 ns, and K
  read over 45 to 70 ns, as the first bench did, came out some 9% high. Both windows, their change
  and VCAL's drift between them are printed. The rise and fall on either side are printed as a check of linearity.
- **Tail current noise.** A `.noise` sweep of 1 kHz to 1 GHz with a test current at the tail node
  refers every device to that node as a current. The tail's drain noise sits exactly where the test
  current does. The bias cell's noise reaches the tail through its gate and adds to the same
  current, so S_i is the tail device plus the bias cell. The pair is left out, because at low
  frequency the tail holds the sum of the two sides and the pair's noise only moves current between
  them.
- **Pair's slow noise.** A fourth copy passes the same test current from the p drain into the tail
  node and on to the n drain, which moves DC current from one half of the winding to the other with
  the pair's total held. Its frequency moves by at most 0.002 MHz/mA, against 0.34 to 8.3 MHz/mA
  for the total current, so the first-order effect is nil as symmetry requires.

S_i at 1 MHz is 59 to 74% flicker, the rest mostly the bias cell's white noise. We put all of it
into fc, so the estimate is exact at 1 MHz. Below 1 MHz the curve overstates the white share, which
goes as 1/f² rather than 1/f³ (up to 2 dB of L_push at 100 kHz), and above 1 MHz it understates it
where the 1/f² estimate is already the larger part.

In the first drawing the tail device's own density was only 1.4 to 1.8% of S_i. The tail mirrors
one finger of itself in the bias cell 24 times with only wiring on VBP, so the noise of that diode
and of the current that feeds it reaches the tail multiplied by 24 and unfiltered. The device
corners of the tail and of the pair are printed for information only.

We checked K against the neighbouring tail code (one step of TP or TS up, 0.5625 mA) at tt, in a
deck of two copies with the same window:

| Band, code | Frequency step | Over one step | K of the bench | Rise, fall of the bench |
|---|---|---|---|---|
| high, 0 | +1.246 MHz | +2.22 MHz/mA | +4.05 MHz/mA | 3.68, 4.42 MHz/mA |
| high, 15 | +1.190 MHz | +2.12 MHz/mA | +2.61 MHz/mA | 2.51, 2.70 MHz/mA |
| low, 0 | +1.433 MHz | +2.55 MHz/mA | +4.05 MHz/mA | 3.80, 4.30 MHz/mA |

The sign agrees everywhere. The whole step reads 19 to 45% lower because the pushing falls as the
current rises, most at code 0, as the rise and fall on either side of every bench point show. A
straight line through the rise and fall predicts 2.7, 2.3 and 2.8 MHz/mA for the middle of the
step. For noise the local slope of the central difference is the one that counts.

### Left out

- The pair's flicker noise through the asymmetry of the waveform. A slow offset of one device moves
  the switching instants unequally, which `.noise` at balance and a DC test current cannot show.
- The varactors' own noise at low frequency, which moves the frequency through their C(V)
  directly. The pushing copies carry no noise.
- The bias cell's noise near 2 f0, which the tail term does not hold, and the pushing by noise on
  VDD and VTUNE.

### Results

Results of the pn benches in the clean-clone `.ci/run` at 75ce54a (extracted core of the compact
drawing with its tails at L 0.75, lead model in place, the filtered bias cell and the buffer from
their schematics), every code the bench runs. K is the pushing, the mean of its two windows, with
their difference beside it. S_i is the root density of the tail current at 1 MHz, and L_white,
L_push and L are in dBc/Hz at 1 MHz.

| Band, corner, code | f0 | V0 | F0 | F | L_white | K | K, second window less first | S_i | L_push | fc | L |
|---|---|---|---|---|---|---|---|---|---|---|---|
| low, tt, 0 | 2.480 GHz | 0.728 V | 6.10 | 8.69 | -116.99 | 3.487 MHz/mA | -0.0322 MHz/mA | 89.8 pA/rtHz | -133.10 | 0.02 MHz | -116.88 |
| low, tt, 8 | 2.124 GHz | 0.537 V | 4.95 | 6.94 | -116.78 | 3.110 MHz/mA | -0.0134 MHz/mA | 89.8 pA/rtHz | -134.09 | 0.02 MHz | -116.70 |
| low, tt, 15 | 1.916 GHz | 0.475 V | 4.59 | 6.38 | -117.41 | 2.377 MHz/mA | -0.0096 MHz/mA | 89.8 pA/rtHz | -136.43 | 0.01 MHz | -117.35 |
| low, ss_cold, 0 | 2.386 GHz | 0.679 V | 6.42 | 9.25 | -117.78 | 6.494 MHz/mA | -0.0223 MHz/mA | 94.7 pA/rtHz | -127.23 | 0.11 MHz | -117.32 |
| low, ss_cold, 8 | 2.026 GHz | 0.479 V | 5.06 | 7.15 | -117.30 | 4.455 MHz/mA | -0.0082 MHz/mA | 94.7 pA/rtHz | -130.50 | 0.05 MHz | -117.10 |
| low, ss_cold, 15 | 1.820 GHz | 0.415 V | 4.63 | 6.48 | -117.79 | 3.174 MHz/mA | -0.0079 MHz/mA | 94.7 pA/rtHz | -133.45 | 0.03 MHz | -117.67 |
| low, ff_hot, 0 | 2.569 GHz | 0.764 V | 5.54 | 7.93 | -116.18 | -0.284 MHz/mA | -0.0527 MHz/mA | 86.4 pA/rtHz | -155.22 | 0.00 MHz | -116.18 |
| low, ff_hot, 8 | 2.223 GHz | 0.576 V | 4.57 | 6.45 | -116.02 | 1.589 MHz/mA | -0.0127 MHz/mA | 86.4 pA/rtHz | -140.26 | 0.00 MHz | -116.00 |
| low, ff_hot, 15 | 2.016 GHz | 0.516 V | 4.28 | 6.00 | -116.68 | 1.407 MHz/mA | -0.0117 MHz/mA | 86.4 pA/rtHz | -141.31 | 0.00 MHz | -116.67 |
| high, tt, 0 | 3.728 GHz | 0.804 V | 5.84 | 8.17 | -115.57 | 2.856 MHz/mA | -0.0434 MHz/mA | 101.9 pA/rtHz | -133.73 | 0.02 MHz | -115.50 |
| high, tt, 8 | 3.180 GHz | 0.514 V | 4.37 | 5.99 | -113.94 | 3.736 MHz/mA | -0.0128 MHz/mA | 101.9 pA/rtHz | -131.39 | 0.02 MHz | -113.87 |
| high, tt, 15 | 2.863 GHz | 0.420 V | 3.90 | 5.27 | -113.77 | 2.858 MHz/mA | -0.0122 MHz/mA | 101.9 pA/rtHz | -133.72 | 0.01 MHz | -113.73 |
| high, ss_cold, 0 | 3.593 GHz | 0.753 V | 5.98 | 8.56 | -116.42 | 7.117 MHz/mA | +0.0107 MHz/mA | 105.7 pA/rtHz | -125.48 | 0.12 MHz | -115.91 |
| high, ss_cold, 8 | 3.033 GHz | 0.452 V | 4.33 | 6.03 | -114.35 | 5.283 MHz/mA | -0.0116 MHz/mA | 105.7 pA/rtHz | -128.07 | 0.04 MHz | -114.17 |
| high, ss_cold, 15 | 2.718 GHz | 0.361 V | 3.82 | 5.25 | -114.01 | 3.701 MHz/mA | -0.0042 MHz/mA | 105.7 pA/rtHz | -131.16 | 0.02 MHz | -113.93 |
| high, ff_hot, 0 | 3.854 GHz | 0.833 V | 5.44 | 7.56 | -114.67 | -2.692 MHz/mA | -0.0560 MHz/mA | 97.7 pA/rtHz | -134.61 | 0.01 MHz | -114.62 |
| high, ff_hot, 8 | 3.325 GHz | 0.553 V | 4.18 | 5.69 | -113.22 | 1.892 MHz/mA | -0.0169 MHz/mA | 97.7 pA/rtHz | -137.67 | 0.00 MHz | -113.20 |
| high, ff_hot, 15 | 3.011 GHz | 0.455 V | 3.76 | 5.07 | -113.05 | 1.760 MHz/mA | -0.0072 MHz/mA | 97.7 pA/rtHz | -138.31 | 0.00 MHz | -113.03 |

With the tail gate filtered, S_i falls from 580 to 693 pA/rtHz to 86 to 106 pA/rtHz, most of it
the core tail's own noise, and the pushing term lies 9 to 39 dB below the white part, so the
corner drops from up to 5.4 MHz to at most 0.12 MHz. The worst figures are now at ff_hot and the highest
codes, where the tank's loaded Q and swing are lowest: -116.00 dBc/Hz in the low band (code 8) and
-113.03 dBc/Hz in the high band (code 15). Before the filter the worst was code 0 at ss_cold,
-110.28 and -108.19 dBc/Hz (clean-clone run at 24c0f15). The bias cell's share of the tail noise is
40.3 and 43.1 pA/rtHz at worst, against 67.

The model, from the same run, gives -116.67 and -113.48 dBc/Hz in the low and high band at tt,
-117.05 and -113.61 at ss_cold, and -115.99 and -112.97 at ff_hot, within 0.35 dB of the pn benches.

### Design for the pushing term

The first estimate with the pushing, on the earlier drawing with the lead model at its budget and
the bias cell as first built, left the high band at ss_cold 3.2 dB short of -108 dBc/Hz (-104.76)
and the low band 1.0 dB short (-107.02), both at code 0. We worked on the tail current's slow noise, which the bias chain dominates.
At 1 MHz the mirror diode that the tail copies 24 times made 39% of it, almost all flicker, and the
reference and DAC nfets of the mirror chain another 51%, which sat at gm/ID 18 (L 1). Each attempt
below is one `signoff sim signoff/fintank.toml pn_high --corner ss_cold` at the worst code (0),
first with the core from its schematic in a scratch copy of the configuration, where a change of
the tail needs no drawing, and then on the extracted core. Every figure is a Leeson estimate.

| Attempt | Core | S_i (pA/rtHz) | K (MHz/mA) | L_push | L (dBc/Hz) |
|---|---|---|---|---|---|
| As drawn, bias cell unchanged | schematic | 949 | 9.93 | -103.53 | -103.23 |
| 1. Reference and DAC nfets at twice W and L | schematic | 852 | 9.71 | -104.66 | -104.28 |
| 2. Tail and its diode at twice W and L (L 1) | schematic | 848 | 10.18 | -104.29 | -103.94 |
| 3. Attempts 1 and 2 together | schematic | 732 | 9.25 | -106.40 | -105.85 |
| 4. Reference and DAC nfets in strong inversion (L 4, gm/ID near 7) | schematic | 766 | 8.83 | -106.41 | -105.88 |
| 5. Attempt 4 with the tail and diode at L 1 (W 192) | schematic | 622 | 8.44 | -108.60 | -107.75 |
| 6. Attempt 4 with the tail and diode at L 0.75 (W 144) | schematic | 668 | 8.73 | -107.69 | -106.99 |
| As drawn, bias cell unchanged | extracted | 949 | 8.48 | -104.90 | -104.58 |
| Attempt 4 | extracted | 766 | 7.98 | -107.30 | -106.77 |
| Attempt 6, drawn (the design as built) | extracted | 668 | 8.22 | -108.21 | -107.57 |

Doubling W and L of the mirror nfets at the same gm/ID cut their flicker but left their white
noise, which a mirror at gm/ID 18 multiplies 45 times into the tail. Strong inversion at L 4 cut
both at no cost in current, and the bias cell's own rows improved (tail gate settled in 4.5 ns
instead of 5.3 ns at ss_cold, code-4 tail 4.25 mA instead of 4.12). The tail's and its diode's
flicker current goes as 1/L^2 at a given current, so L 1 quartered it, but four times the gate
capacitance made the bias cell's tail gate settle in 11.5 to 12.4 ns, and W 120 at L 1 still took
10.4 ns at ff_hot, against 10 ns. We kept strong inversion in the mirror chain and L 0.75 at the
original W/L (W 144), which settles in 7.4 to 7.8 ns. Three more attempts were stopped by the bias
bench before any phase-noise run: the tail and diode at W 120 and L 1 (10.4 ns at ff_hot), the
reference and DAC nfets at L 8 for gm/ID near 5 (11.4 ns at ff_hot), and that with the pfet mirror
at L 1 as well (11.0 to 12.5 ns). The design as built missed -108 dBc/Hz by 0.43 dB in the high band
at ss_cold and code 0 with the pushing read over 45 to 70 ns. Read from settled windows, the same
design gives -108.19 dBc/Hz there, 0.19 dB inside the row (clean-clone `.ci/run` at 24c0f15). Its
other figures are in the README and the datasheet.

A low-pass on the tail gate below 1 MHz removes the bias chain's share altogether, but the bias
chain is switched with EN and its gate must settle within 10 ns, so such a filter must be charged at
every enable. The next section describes the filtered tail bias as built, and the one after it the
attempts that led there. The pushing itself is largest at code 0 and at ss_cold, where the
varactors' average capacitance depends most on the swing.

### Filtered tail bias

Each band's tail gate has two paths. The start path is the bias as first built: the output mirror
`xout` drives the gate and `xtail` is the diode on it, so the gate settles within 10 ns of EN. The
filter path is a copy of the output mirror whose gate sits behind 1 Mohm of res_high_po, feeding a
copy of `xtail` on the node `diode`. From there 2.0 Mohm of res_high_po (0.35 um wide) runs to the
node `filter`, which carries 10 pF of gate oxide, a corner near 8 kHz. Both paths run from EN.
While the fast path lasts, a bypass switch ties `filter` to `diode`, so the copy charges the filter
at its full current and the filter ends at the copy diode's voltage.

- **End of the fast path.** A 6 pF ramp, full while EN is low, is discharged by about 3 uA from
  IREF, and the fast path ends when it crosses an inverter's threshold. That takes 1.7 to 2.2 us
  after IREF is present, about twice the longest charge time of an empty filter, and an IREF that
  arrives late delays it with it (R46). A comparator of `filter` against `diode` would sit at its own
  threshold at the end, as the first attempt below showed.
- **Hand-over.** Two inverters square the ramp's slow crossing, and three steps follow, each with
  its own delay stage. First the filter joins the gate while the bypass still ties it to `diode`, so
  both outputs and both diodes run in parallel on the gate and the 10 pF. A few nanoseconds later the
  start path leaves the gate. The copy's diode then pulls the gate and the filter back, through the
  bypass, from whatever charge the start path's switches left, with a time constant near 12 ns at
  tt. 37 ns or more later (ff_hot) the bypass opens, and from then on the filter alone holds the
  gate. Both times come from development runs of the bias cell with copies of the core's tails.
- **Start path switches.** The start output reaches the gate through an LVT pfet in its drain. Its
  source switch opens only at the last step, once the drain switch is open, so that the charge of
  its source node goes into a pull-down and not into the gate. The start diode's drain stays on the
  gate and its gate is switched instead. That switch carries no DC current, so the diode keeps the
  mirror ratio, and the diode's channel moves only a few femtocoulombs as it turns off. A dummy pfet
  of half the drain switch's channel takes back the charge that switch releases, and a dummy of half
  the bypass pfet does the same on the filter. The start output is 5% wider than 15/4 of its mirror
  diode, against 4% for the copy, because the drain switch lowers its VSD.
- **Idle band.** The join and the bypass act in the selected band only, so an idle band's filter
  stays isolated and its tail gate stays at VSS through the hand-over. Its start path's switches
  follow the shared steps with no current behind them.
- **Switches.** Every switch that passes the gate, the filter or `diode` conducts through an LVT
  pfet, because a standard one does not conduct at 0.9 to 1.15 V at ss_cold. With both terminals
  between the rails and their gates at the rails, the off LVT switches of the join and the bypass
  leak no more than the standard ones.
- **Leakage.** An open LVT pfet with VDD on both its gate and its source leaks microamps at ff_hot
  (5.5 uA for the 24/0.35 drain switch with 0.96 V across it, development operating point), so the
  far side of the start output's drain switch is pulled to VSS as it opens. The gate then sits on
  the switch's source, almost 1 V below its gate. The standard nfet beside the start diode's gate
  switch is at L 0.5 and leaks 19 pA from the gate at ff_hot, and the off start diode 80 pA, 0.2 mV
  across the filter resistor (same operating point).
- **EN low.** EN low opens the join and the bypass at once, which isolates the filter, and pulls the
  gate to VSS as before, so the quench of R1 is unchanged. It also recharges the ramp to VDD, and
  the start path's switches close again with it. The idle band's mirror chain and copy are off.
- **Noise.** The bias cell's share of the tail current noise at 1 MHz is the filter resistor
  (about 23 pA/rtHz), the copy's gate resistor (about 17), the join switch (15 to 30) and the
  mirror chain (below 4), 35 to 39 pA/rtHz in a development `.noise` at tt, ss_cold and ff_hot. The
  kit's `res_high_po_0p35` puts no entry in a `.noise` print, because its value depends on its own
  voltage, so both resistors are the generic `res_high_po` with w 0.35, whose body noise appears.
  The start path is off once joined, and its dummy, whose source and drain are both on the gate,
  adds no noise current.

The bench `bias_filter` powers the bias cell up from 0 V, so that every filter starts empty without
an `.ic`, and compares the tail current with a copy held enabled at its operating point. The
hand-over benches `handover_low` and `handover_high` run the whole circuit with the extracted core
through the hand-over in both bands, the first band from the operating point with EN low (both
filters at their leakage level) and the second after a band change (the first band's filter
holding its joined voltage). Each runs 5 us at a 10 ps step, which reads the settled amplitude within 0.2%
of a 5 ps run, and takes about 20 minutes.

In the clean-clone `.ci/run` at fbd532f (bias cell schematic), the tail current was within 1.99% of
its enabled value in every case of `bias_filter`, the worst being 50 ns after a late IREF at
ss_cold, and the tail gate settled within 2% in 9.29 ns at worst (ff_hot, code 0). In the hand-over
benches of the same run (extracted core, other blocks schematic) the amplitude stayed within 4.4% of
its final value from 50 ns after EN through the hand-over, the worst being the high band at ss_cold,
18 ns after the timer ended. Each band's amplitude settled within 10% in 13.0 to 18.6 ns, and the
idle tail gate stayed below 8 mV. The fast path ended 1.75 to 2.12 us after IREF was present.

### Filtered tail bias, attempts

We worked out where the noise comes from and tried several ways to charge a filter at enable
before the design above. All figures in this section come from development runs of a scratch deck
(the bias cell's schematic with one core tail at its drain, plain ngspice with `ngbehavior=hsa`),
not from sign-off runs.

The tail current's noise at 1 MHz, primary at code 3, tt, is 667 pA/rtHz. The tail's own diode in
the bias cell (one finger, 6/0.75) makes 431 pA/rtHz of it, the pfet mirror diode 260, the fixed
DAC part 243, the reference 213, the DAC bits 172 and 122, and the output mirror 134. The core
tail itself makes 87. The diode dominates, so a filter has to sit between the diode and the tail
gate, with its capacitor on the gate.

- **No switch can pass the tail gate at ss_cold.** At -40 C and 1.62 V a transmission gate of
  20 um nfet and 40 um pfet conducts 45 uS at 0.85 to 1.0 V, which is 22 kohm. A 40 um pfet with
  its body on its source gives 13 kohm at 0.9 V and 2 kohm at 1.0 V. A 40 um nfet with its gate at
  VDD gives 42 kohm at 0.9 V. The tail gate sits at 0.9 to 1.15 V. A switch between a held filter
  and the gate adds its 4kT R_on at the gate unfiltered, and 2 kohm is 5.7 nV/rtHz, or 94 pA/rtHz
  of tail current at the tail's 16.5 mS. So the filter capacitor must sit on the gate itself. It
  then empties whenever EN pulls the gate to VSS, and a fast path must charge it from empty within
  the 10 ns that the gate row allows. The capacitor and resistor trade as 1/(C sqrt(R)) for the
  resistor's share: 3 to 4 pF on the gate with 4 Mohm of high_po gives about 40 pA/rtHz and a
  corner near 10 kHz.
- **A replica chain ended by a comparator found an operating point half on.** Eight times the
  mirror chain, with its own DAC on the reference gate, drove the gate until a comparator (gate
  against diode, a 2:1 input pair for 25 mV of offset) had seen it reached, plus 20 ns. The
  operating point with EN high settled with the fast path half on and the gate 14 mV below the
  diode, because the loop through the gate has an analog equilibrium at the comparator's
  threshold. The eight-fold DAC also moved the reference gate when it switched, and the diode fell
  by 30 mV at the hand-over and took 200 ns to recover.
- **A follower from the diode to the gate has too much offset.** A five-transistor follower,
  faded out by its tail current, moves no charge of its own as it fades, but the lag of its mirror
  does. With three times the current on the gate side the offset was -7 mV and the fade added
  32 mV to the gate. At one to one the offset was -15 to -22 mV. A pfet at L 0.5 has a threshold near 0.99 V, which leaves the
  input device in triode, and at L 0.15 its gm/gds of 8 turns the load's VSD mismatch into a 10%
  current error. The operating point was again not unique, and at ff_hot the reference copy's gate
  settled at 1.83 V.
- **A replica ended by a ramp leaves a step.** Four times the chain, with source switches on its
  pfets and a drain switch on its sink, ended by a ramp that a unit current charges after EN, has a
  unique operating point and waits for a late IREF. Its hand-over put about 50 mV on the 4 pF gate,
  as much charge as the fourfold current gives in 0.3 ns, which fits the small sink switch opening
  before the large source switches. The tail current was up to 31% off 40 ns after EN at tt and
  ss_cold. The four-fold DAC moved the reference
  gate again, by 30 mV at the diode.

- **A static mirror gate cures the reference but not the slew or the leakage.** We kept the
  selected band's DAC and pfet mirror diode running through EN low, switched only the output pfets
  at their VDD side, and put a fourfold and a single copy of the output mirror and the diode on the
  gate, each ended by its own ramp. The mirror gate no longer moves at enable, the operating point
  is unique, and the tail current was within 2.3% of its operating-point value 40 ns after EN at
  tt and ss_cold. Three faults remain. At code 0 five copies charge the gate's 5 pF with only
  0.47 mA, and switching the copies on draws their channel charge from the shared mirror gate,
  which jumped by 0.19 V at EN (tt, code 0) and starved every output of the mirror for about
  10 ns. 10 ns after EN the gate was 45 to 100% short. After the hand-over the tail current
  wandered by up to 10% over the next 600 ns. At ff_hot the off source switches leak into the 4 Mohm
  node, which put the gate of a copy held enabled from its operating point at 1.95 V.

Each way in which the fast path ended moved charge onto the gate: a switch's skew, a mirror's lag
or an amplifier's offset. The DAC of a replica also disturbed the reference whenever it switched.
These four attempts all put the filter capacitor on the gate, charged at every EN within the 10 ns
of the gate row. The design above instead leaves the gate on the start path for the first
microseconds and joins the filter to it later. The attempts that led there:

- **A start switch between the diode and the gate slowed the gate.** With the diode on its own
  node and the gate behind an LVT transmission gate, the switch's resistance adds to the diode's
  1/gm, and the gate was 2.4% short 10 ns after EN at ss_cold, code 0. The poly resistor's end
  capacitance on the diode node (the kit's model puts half the body's capacitance at each end)
  slowed it further until the resistor was switched off the diode during the start. The design
  keeps the diode's drain on the gate and switches its gate, which carries no DC current.
- **Steering the output mirror between the gate and the filter path slowed the gate too.** An LVT
  switch in the output's drain, with the copy behind 0.5 Mohm, left the gate 3% short at 10 ns at
  ss_cold. The drain switch of the design above is a single 24 um LVT pfet with nothing behind it
  but the output, and the gate settles within 2% in 9.29 ns at worst.
- **A copy on the mirror gate doubled its capacitance.** With the copy's gate on the mirror gate the
  tail gate was 3.9 to 4.4% short at 10 ns. Behind 0.5 Mohm it was 1% short, and the copy's current
  follows within a few hundred nanoseconds.
- **A copy switched at its source kicked its own gate.** The source coupling pushed charge through
  the gate resistor into the mirror gate, and the tail current was 1.7% low 40 ns after EN for about
  200 ns. The copy is switched at its drain.
- **A late IREF leaves the mirror gate at VDD.** Without IREF the mirror gate floats up, and the
  copy's gate follows through its resistor. When IREF arrives, that charge flows back into the
  mirror gate, and behind 0.5 Mohm the tail current was 3 to 3.5% low 50 ns after IREF at tt. Behind
  2 Mohm the copy charged the filter too slowly for the timer. It is 1 Mohm, with the timer at 6 pF.
- **Two diodes on one current drained the filter.** A hand-over that kept both diodes on while the
  output moved drew one diode's current from the filter for a few nanoseconds, and the filter fell
  by 23 mV. The filter then sat behind its resistor. The design above keeps the bypass closed while
  both diodes run on the gate, so the copy's diode restores the filter within tens of nanoseconds.
- **A copy pulled to VSS when off conducted backwards.** At ss_cold the mirror gate sits at 0.25 V,
  so a pfet whose source is pulled to VSS turns on from the filter side, and it drained the filter by
  40 mV after the join. Nothing pulls the copy's source now.
- **Delay stages at L 8 took 40 ns each at ss_cold.** The hand-over's stages use L 2, and only the
  third, which waits for the copy's diode to pull the joined gate back, is weaker, at L 16.
- **Overlapping steps left a residue.** With the bypass opening and the hold closing in one step,
  and the hand-over taken from the same slow edge of the timer, the tail current after the join
  was 1.7 to 1.9% off at tt and ff_hot, against 1.0 and 0.6% with separate steps (bias_filter runs
  at those corners), a residue that decays only over the filter's 20 us. The timer's edge is now
  squared, each step has its own stage, and the last step waits longer.
- **The filtered bias cell slows the pushing runs.** The cell went from 87 to about 170 devices, and a
  20 ns cut of the pushing deck (four oscillators, high band, ss_cold) took 29 s against 17 s with
  the old cell. A first version with per-band sequencing (204 devices) took 47 s, so the timer and
  the delay stages are shared by both bands, and only the join and the bypass have a gate for each
  band (193 devices in all). In the clean-clone CI run at 91850f9 both phase-noise benches were
  stopped at their 20-minute limit in their third pushing run, and they now have 45 minutes. A
  10 ps time step instead of 5 ps would have saved 38% but moved the high band's frequency by 0.3%
  and the up-down difference of the pushing by up to 23%, so the step stays at 5 ps.
- **A join before the start path was off moved the filter.** Turning the start diode and output
  off while the filter was already joined put their skew's charge onto the filter, and the tail
  current after the join was off by up to 5% at ss_cold, an error that decays only over the
  filter's 20 us. The bypass was open then. The design above joins the filter before the start
  path turns off, with the bypass still closed, so the copy's diode removes that charge before the
  filter is left alone.

### Hand-over of the filtered bias

The first filtered bias cell let the tank amplitude leave its 10% band at the hand-over, about 2 us
after every EN, by +44 to +217% at tt (hand-over benches on that cell, development runs at tt:
settling 1968 to 2015 ns against 50). The run benches end at 530 ns and `bias_filter` samples
only the active tail 40 ns after EN and before each quench, so none of them saw it. There were two
causes, which a scratch deck of the bias cell with copies of the core's tails shows (tt, high band,
EN from the operating point with EN low):

- **Shared join and hold.** The hold, join and bypass controls served both bands, so at the
  hand-over the idle band's filter was joined to its idle tail gate, which only a 1 um pull-down
  holds. That filter sits at its leakage level (1.70 V at tt) after a long EN low, or at its band's
  joined voltage after a band change, and the idle tail carried up to 12.6 mA, above 1 mA for 16 ns,
  so both pairs ran at once.
- **Start path turned off under the hold.** The hold tied the gate (about 1 pF) to the copy's diode
  through a transmission gate. Opening the start output's source switch let that source node empty
  through the output into the gate for several nanoseconds, and lifting the start diode's source
  coupled its channel onto the gate. The active tail current rose by 67% for a few nanoseconds.

We rebuilt the hand-over as described above. The steps we took, each in the scratch deck at tt,
ss_cold and ff_hot, with the tail current compared against a copy held enabled at its operating
point, and its largest excursion after a 1.5 ns low-pass standing in for the tank's envelope:

- **The join before the start path turns off, with the bypass closed, and per-band gates.** The
  idle pulse fell to 1 uA, and the active step to +16% (+7.7% after the low-pass), but the start
  output's source node still emptied into the gate for tens of nanoseconds, and the tail current
  after the bypass opened was 2% high, a residue that decays over the filter's 20 us.
- **A transmission gate in the start output's drain.** The step fell to -3.5% after the low-pass,
  but the open switch's far side floated up to VDD, and its LVT pfet leaked into the gate, 2.2 to
  2.6% of tail current after 0.5 us. A pfet alone with that node pulled to VSS left 0.4%.
- **Lifting the start diode's source** kicked the joined gate by 9 mV (+3.8%). A drain switch for
  the diode with a dummy of half the switches' channel brought the step to +1.5% at tt and +3.5% at
  ss_cold after the low-pass.
- **The pull-down at the last step** let the open drain switch leak microamps at ff_hot for 37 ns
  while the bypass was closed, which left the tail current 5.5 to 7.2% high once it opened. The
  pull-down acts with the drain switch.
- **The drain switches slowed the gate.** With a 40 um output switch, a 20 um diode switch and their
  dummy on the gate, the gate took 10.5 ns to settle at ff_hot, code 0, against 10. A 10 um diode
  switch with 24 um for the output made 9.8 ns, but its drop moved the start current 4 to 5% above
  the copy's at ss_cold. A matching switch in the copy diode's drain cured that and raised the joined
  tail current by 4.3% at ss_cold. Switching the start output at its gate instead left the start
  current 4.8 to 5.7% high at ss_cold. The start diode's gate switch, which carries no DC current, settles
  the gate in 9.29 ns at worst with the start current within 1% of the copy's.

The hand-over benches now run both bands through the hand-over in the whole circuit, from a long EN
low and after a band change, at every corner.

### Failures met

- **Two rows with the same words shared one figure in the results table.** signoff's `table.md`
  names a row by its words only, and the two hand-over benches' operating-point rows share theirs,
  so `tools/results_table.py` labelled both with the first row's figure. It now matches rows with
  the same words in the order of the configuration.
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
- **Device corner as Leeson's fc.** The tail's own 1/f corner (36 to 64 MHz) put straight into
  (1 + fc / fm) added 16 to 18 dB at 1 MHz and every row missed -108 dBc/Hz by 7 to 12 dB. Only the
  part of the slow noise that the pushing turns into frequency reaches the phase, and fc now comes
  from it.
- **Tail device alone.** The tail's own `id` and `1overf` entries are 1.4 to 1.8% of the current
  noise at the tail node. The bias cell's noise reaches the same current through the tail's gate,
  and leaving it out would make the pushing term 18 dB low.
- **A DC source beside one pair device.** The first moved copy drew its test current from the p drain
  into the tail node only. A DC source does not switch with the device, so it took current away from
  the pair, and the frequency fell by 4.19 MHz/mA against 4.42 for the fed-in copy (high band, tt,
  code 0). The moved copy now passes the current on to the n drain.
- **A deck run outside signoff.** The same pn transient deck, run by plain `ngspice -b` without a
  `.spiceinit`, gave 0.770 V and 3.6589 GHz against 0.739 V and 3.6604 GHz in the bench (high band,
  tt, code 0). ngspice then runs without a compatibility mode, and the kit's models need `hsa`. With
  `set ngbehavior=hsa` in a `.spiceinit` the hand run matches the bench to nine digits.
