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

The table below is spec/table.md of the sign-off run `signoff run signoff/hullclock.toml` made by `.ci/run` on
a clean clone of commit 946c789 (41 minutes on 8 cores). Every figure is from the schematic netlists, since no
layout is drawn yet. Oscillator and pump rows come from the vco and pfd_cp benches (transistors), the loop rows
name their run in the bench output: settle_error_ps from the settling run (transistor pfd, cp and lf with an
oscillator and dividers fitted at the corner), count, correction and power from the transistor run (the whole IP
on transistors, started in lock, ten reference cycles). The model, calibration bench, logic and flow are not built,
so their rows are not measured. Every row that is missed or not measured stands in signoff/pending with its reason,
so the run ends SIGNOFF OPEN, not signed off.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency reached over band codes 8 to 63 and the pump's tuning window (transistors) | at most 4.85 | 4.5993 | GHz | ff | 4.4141 | 4.5993 | met on the schematic |
| highest frequency reached over band codes 8 to 63 and the pump's tuning window (transistors) | at least 5.1 | 5.2145 | GHz | ss | 5.2145 | 5.3641 | met on the schematic |
| overlap of adjacent band codes, as a share of the varactor's range, worst pair (transistors) | at least 0.25 | 0.08 |  | ss | 0.08 | 0.679 | missed on the schematic |
| largest voltage across any terminal pair of an sg13_hv device in the oscillator (transistors) | at most 3.3 | 2.54 | V | ff | 2.26 | 2.54 | met on the schematic |
| 1 MHz phase noise of the calibrated pair above the best of the eight swept pairs (transistors, estimate) | at most 1.5 |  | dB |  |  |  | not measured |
| 100 kHz phase noise of the worst swept pair above the calibrated pair (transistors, estimate) | at least 6 |  | dB |  |  |  | not measured (stretch) |
| static phase error, untrimmed, ten mismatch samples at each corner (transistors) | at least -50, at most 50 | -23.13 | ps | ss sample 10 | -23.13 | 22.92 | met on the schematic |
| reference spur at 5 GHz from the locked pump's ripple and the oscillator's measured gain (transistors) | at most -42 | -65.91 | dBc | ff | -68.83 | -65.91 | met on the schematic |
| closed-loop -3 dB bandwidth (model) | at least 2.5, at most 5 |  | MHz |  |  |  | not measured |
| closed-loop peaking (model) | at most 1.5 |  | dB |  |  |  | not measured |
| cold start to lock, with bias, band search, calibration and loop settling (model) | at most 150 |  | us |  |  |  | not measured |
| integrated jitter, 10 kHz to 78 MHz, at 5 GHz (model, estimate) | at most 1.5 |  | ps |  |  |  | not measured |
| largest phase error over the last 32 reference cycles of the settling run (transistor pump and filter, fitted oscillator and dividers) | at most 50 | 11.09 | ps | tt | 11.09 | 11.09 | met on the schematic |
| oscillator cycles per reference cycle, each of ten cycles of the whole transistor loop | at least 32, at most 32 | 32 |  | tt | 32 | 32 | met on the schematic |
| share of a phase step removed in ten reference cycles of the whole transistor loop | at least 10 | 18.3 | % | tt | 18.3 | 18.3 | met on the schematic |
| largest phase error over the last 32 reference cycles of the settling run (transistor pump and filter, fitted oscillator and dividers) | at most 50 |  | ps |  |  |  | not measured |
| oscillator cycles per reference cycle, each of ten cycles of the whole transistor loop | at least 32, at most 32 |  |  |  |  |  | not measured |
| share of a phase step removed in ten reference cycles of the whole transistor loop | at least 10 |  | % |  |  |  | not measured |
| model against the whole transistor loop on a phase step, largest error as a share of the step | at most 20 |  | % |  |  |  | not measured |
| supply power in lock at 2.5 GHz out, output buffer and its load included (transistors) | at most 35 | 10.63 | mW | tt | 10.63 | 10.63 | met on the schematic |
| failed checks of the self-checking logic bench, closed around the model | at most 0 |  |  |  |  |  | not measured |
| the failure flag is raised in the case where calibration can't succeed | at least 1 |  |  |  |  |  | not measured |
| outputs unknown after reset in Icarus | at most 0 |  |  |  |  |  | not measured |
| routing violations of the logic in the kit's stock OpenROAD flow | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed logic at the slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic at the slow and fast corners, 5 % derate | at least 0 |  | ns |  |  |  | not measured |
| clock period of the logic's timing constraints, below the count clock of the highest band | at most 10 |  | ns |  |  |  | not measured |
| timing derate, early and late, applied at both corners | at least 5 |  | % |  |  |  | not measured |
| late pulse flagged with feedback 2 ns behind the reference (transistors) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| late pulse flagged with feedback 2 ns ahead of the reference (transistors) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| no late pulse at the reference-timed sampler in lock (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| no late pulse at the feedback-timed sampler in lock (transistors) | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| shortest high pulse into the fabric while sel changes at 16 phases, both directions (transistors) | at least 160 | 188.1 | ps | ss | 188.1 | 201.6 | met on the schematic |
| shortest low pulse into the fabric while sel changes at 16 phases, both directions (transistors) | at least 160 | 195.6 | ps | ss | 195.6 | 198.9 | met on the schematic |
| calibration pairs 0 and 7 bracket twice the carrier at both window ends (transistors) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |

The loop bench's own figures at tt in that run: Kvco 77.4 MHz/V at band code 18, the whole IP 2.1 MHz off the
fitted curve before the start vtune correction and 5.0011 GHz after it, and 61 CPU-minutes in all (the settling
run goes on beside the transistor runs, so the bench took about 33 minutes).
At ff the settling run gives 8.40 ps, the transistor run 33 cycles in one of ten (the IP runs 20 MHz fast), a
correction of 105.1 % and 12.97 mW. At ss the bench stops in its divider-delay deck (design note on the loop bench
at the slow corner), so the ss lock rows have no figure.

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
