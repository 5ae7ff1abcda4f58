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
          +->| fintank_divider (/16, C2C) |------->| window counter (rtl/)       |
             +----------------------------+        | REF 50 MHz                  |
                                                   +-----------------------------+
```

## Results

RESULTS_TABLE

## Use

`make` runs the main job: the whole circuit at typical in both bands, with the counter in Icarus
through ngspice's d_cosim. It prints frequency, tank amplitude, count and power for each band.
`make check` builds the counter, runs the pytest and Icarus tests, and then `signoff run` on every
configuration in `signoff/`. `make gmid` regenerates the gm/ID tables in `doc/gmid/` from which the
devices are sized.

The project needs these tools on the machine: ngspice 45 (with d_cosim and the Icarus shim), Icarus
Verilog, Python 3 with numpy, matplotlib and pytest, the SKY130 PDK at `$PDK_ROOT`, and `signoff`,
the sign-off tool. `signoff run` holds every figure to the limits in `signoff/fintank.limits.toml`.
Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending` with its reason, which is the state of this first
cut.

## Layout

| Folder | Contents |
|---|---|
| `ip/` | One block a file as a SPICE subcircuit, the transformer model and the top level `fintank` |
| `benches/` | ngspice decks, their post scripts and the command benches |
| `rtl/` | The window counter and its d_cosim probe in SystemVerilog |
| `fintank/` | Measurement code: frequency, tone ratio, settling, levels and the Leeson estimate |
| `tests/` | pytest tests, the Icarus counter bench, planted faults and test inputs |
| `signoff/` | The configuration, the locked limits and the pending list |
| `doc/` | Design review table, design notes and gm/ID tables |
| `tools/` | Generators for the gm/ID tables and the results table |

## Ports of fintank

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| IREF | input | 100 uA reference current into the pin |
| EN | input | Enables the selected pair's tail |
| BAND | input | 1 selects the high band, 0 the low band; changed only while EN is low |
| D3 to D0 | input | Bank code, the same on both windings; code 15 gives the lowest frequency |
| TP2 to TP0, TS2 to TS0 | input | Primary and secondary tail currents, 0.5625 mA x (4 + code) |
| VTUNE | input | Varactor control, from the greater of 0.2 V and VDD - 1.5 V up to VDD - 0.2 V |
| VCAL | output | VTUNE to hold during calibration, at the varactor's C-V centre |
| CKP, CKN | output | CML clock |
| DIV | output | Clock divided by 16, CMOS levels |
