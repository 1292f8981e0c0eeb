# hullclock

hullclock is a 5 GHz integer-N charge-pump PLL for the fabric of a network switch chip on IHP SG13G2. It
multiplies a 156.25 MHz reference by 32 and delivers 2.5 GHz to the fabric, or 1.25 GHz in a low-power mode,
from one 1.2 V supply (±5 %) over −40 to 125 °C. Its NMOS LC oscillator has a common-mode capacitor bank whose
code places the tank's common-mode resonance at twice the carrier, chosen by a calibration path built on
transistors (buffer, peak detector, amplifier, DAC threshold and StrongARM comparator).

Every block is a hand-written SPICE subcircuit on the kit's sg13_lv and sg13_hv devices, rppd resistors and
cmim capacitors. The coils are pi models outside the blocks.

```
 ref 156.25 MHz ─┬─> pfd (lk, lkfb) ─up/dn─> cp (hold preset) ─vtune─> lf ─> varactor ─┐
                 │      ^ fb                                                            │
                 │      │          coil (pi, k) ── tank ── bank_cd, bank_cc, bank_ct <─ vboost <─ boost
                 │   div_tspc x4 <─ cml2cmos <─ div_cml <──────────── 5.0 GHz ────────┘
                 │      └─ div_tspc ─> count clock 78.125 MHz
                 │          div_cml ─> cml2cmos ─> outmux (in2g5, or in1g25 through div_tspc) ─> 2.5 / 1.25 GHz
                 └─ div_tspc ─> logic clock 78.125 MHz ─> boost, comparator
  tank cm ─> cal_buf ─> peak_det ─> cal_amp ─> comparator <─ cal_dac ─> decision
```

## 1. Results

RESULTS_TABLE

## 2. Commands

The two commands below run the loop and the tests.

| Command | What it runs |
|---|---|
| `make loop CORNER=tt` | the loop bench at one corner (tt, ss or ff): settling run, then the transistor run |
| `make test` | the unit tests of the measurement code, then `signoff run signoff/hullclock.toml`, then prints signoff/pending |

`make bench BLOCK=name CORNER=tt` runs one block's own bench (any leaf block, or vco, pfd_cp, fbchain, calchain,
loop). An unknown block or corner is refused with the list of valid names. `make model`, `make bank`,
`make datasheet` and `make crossings` are not built yet and fail with that message.

## 3. Sign-off

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the
specification from the project's benches. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN`
means that everything that failed is listed in signoff/pending, which CI prints after every run. The
specification's limits are locked in signoff/hullclock.limits.toml, an unchanged copy of the locked file, and
signoff/hullclock.toml adds the benches and the project's own rows.

CI (`.ci/run`) installs what it uses (make, tcl, pip packages numpy, scipy, matplotlib and pytest), runs with an
empty HOME and calls `make test`. ngspice 45, the ihp-sg13g2 kit under $PDK_ROOT and signoff come with the machine.

## 4. Layout of the sources

The table below lists where each part lives.

| Folder | Content |
|---|---|
| circuits/ | one leaf block a file, plus the upper levels vco.sp and hullclock.sp |
| scripts/ | Tcl bench drivers: vco.tcl, pfd_cp.tcl, loop.tcl, and bench/ with one bench a block |
| benches/ | the behavioural oscillator and divider of the loop's settling run (never part of the IP) |
| measure/ | NumPy measurements called by the benches (frequency, counts, phase error, spur, tuning) |
| tests/ | unit tests of measure/, with their inputs in tests/cases/ |
| signoff/ | configuration, locked limits, bench entries and the pending list |
| doc/ | oscillator datasheet, design review and design notes |
