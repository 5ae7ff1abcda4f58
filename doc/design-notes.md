# Design notes

Failures met while building the first cut, each with its cause and the fix. Figures come from the
schematic at tt unless a note says otherwise.

## Core and tank

- **Varactor that did not tune.** The first core gave 2 fF of change across the whole VTUNE range.
  The varactor instances had gate and drain swapped (the kit's pfet takes d g s b), so VTUNE sat on a
  drain. We put the gate on VTUNE and tied drain, source and body to the tank node.
- **Off bank switches biased at 0.47 V instead of VDD/2.** One mid-supply divider fed every bit
  through 100 kohm, and the bits that were on pulled it down. Each bit now has its own 100 kohm
  divider, pulled to VSS by a small nfet when the bit is on.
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

## Counter and measurement

- **Acknowledge from an older window.** If DIV stopped in mid-window and restarted during the next
  request, a toggle sent only on close let REF take an old or rippling count (58 against 37 edges
  in the Icarus bench). DIV now echoes its own synchronised window level back to REF. REF opens a new
  window only after the echo is low, and reads the count only after the echo has risen and fallen.
- **Default bridge and co-simulation delays.** d_cosim and the XSPICE bridges each default to 1 ns,
  which shifts DIV against REF by a sizeable share of a DIV period. Each is given 10 ps.
- **Redirection in `.control`.** ngspice reads `>` in a `let` as output redirection, so the count
  expression failed. The decks use `gt`.
- **Icarus `$isunknown` on a concatenation.** Icarus 13 returns 1 for a concatenation, so every
  output sample was flagged. The counter bench gathers the outputs into one vector first.
- **Settle time on a short record.** `settle_time` accepted a record whose amplitude was still
  growing slowly at its end. It now needs at least 24 cycles inside the band after entry.
- **Tone level between bins.** The raw Hann peak loses up to 1.4 dB when a tone falls between bins.
  `tone_ratio_db` sums the power over two bins either side of the largest bin near each tone.
