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
| EN | input | Enables the selected pair's tail. Both tails are off while EN is low |
| BAND | input | 1 selects the high band, 0 the low band. It may change only while EN is low |
| D3 to D0 | input | Bank code on both windings. Code 15 gives the lowest frequency |
| TP2 to TP0 | input | Primary tail current code, 3 in operation (3.9 mA at tt) |
| TS2 to TS0 | input | Secondary tail current code, 1 in operation (2.8 mA at tt) |
| VTUNE | input | Varactor control, from the greater of 0.2 V and VDD - 1.5 V up to VDD - 0.2 V |
| VCAL | output | The VTUNE to hold during calibration, at the varactor's C-V centre |
| CKP, CKN | output | CML clock, for a load of 100 fF per side |
| DIV | output | Clock divided by 16, CMOS levels, to the calibration logic |

The lower end of VTUNE keeps the varactor's oxide within its rating at the top of the tank swing, so
the PLL's loop filter must never drive VTUNE below it. The tail codes above hold the swing near 0.4 V
per side at the fast, hot corner, which keeps every device that the tank drives within 1.95 V.

## Calibration logic

`rtl/fintank_cal.sv` runs in the REF domain around the window counter `rtl/fintank_counter.sv`.

| Port | Direction | Function |
|---|---|---|
| REF | input | 50 MHz reference |
| RST_N | input | Asynchronous reset, released in REF |
| START | input | A rising edge samples TARGET and starts a calibration. Ignored while CAL_BUSY is high |
| TARGET[9:0] | input | Wanted frequency in 5 MHz units (400 to 480 and 600 to 720), synchronous to REF |
| DIV | input | From the DIV pin of the oscillator |
| EN, BAND, D[3:0] | output | To the oscillator pins of the same names |
| CAL_BUSY | output | High during a calibration. The PLL holds VTUNE at VCAL meanwhile |
| CAL_DONE | output | High after a calibration that found a code, with EN high and BAND and D held |
| CAL_FAIL | output | High after a refused target, a stopped DIV or a count out of range, with EN low |

A calibration runs as follows:

- TARGET is sampled on the rising edge of START. A target outside both bands sets CAL_FAIL at once.
  Targets below 540 (2.7 GHz) take the low band and the rest the high band.
- The code is searched from its top bit down. Each trial sets one more bit and keeps it when the
  count is still above the target, because a larger code lowers the frequency.
- The code found and the code above it are both counted, and the closer one is kept. On a tie the
  code found is kept.
- Every probe is a quench. EN falls, BAND and D change two REF cycles later, EN rises one cycle
  after that, and the counter starts eight REF cycles after EN. The high band is bistable, so a band
  change made while the oscillator runs could keep the low mode.
- A window is 256 REF cycles (5.12 us), which gives 1.6 counts per 5 MHz unit. The target is
  compared as count x 160 against TARGET x 256, with no rounding.
- A window whose DIV has stopped ends by timeout, and a count outside 1.7 to 4.3 GHz is refused.
  Either ends in CAL_FAIL with EN low.

The longest calibration in the logic bench took 1654 REF cycles (33.1 us). Synthesis with Yosys
for sky130hd gives {{cells}} cells.

## Performance

{{results}}

## Plots

![Frequency against code](img/datasheet_freq_code.png)

![Start-up](img/datasheet_startup.png)

![Phase noise](img/datasheet_phase_noise.png)

![Calibration error](img/datasheet_cal_error.png)

![Drawn core](img/fintank_core_layout.png)
