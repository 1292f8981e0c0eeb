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
  rtl/hullclock_ctrl.sv: bias, band search, bank_ct preset, calibration, window, loop closing, lock detect
```

## 1. Results

The table below is spec/table.md of the sign-off run named in its first line, made by `.ci/run` on a clean clone
with an empty HOME. Every figure is from the schematic netlists, since no layout is drawn yet: oscillator rows from
the vco bench, pump rows from the cp and pfd_cp benches (transistors), the model's rows from the model bench (the
phase-domain model fed by block simulations at the corner), the loop rows from the loop bench, whose figures name
their run (settling run: transistor pfd, cp and lf with an oscillator and dividers fitted at the corner; transistor
run: the whole IP on transistors, started in lock, ten reference cycles), and the logic's rows from Icarus. Every row
that is missed or not built stands in signoff/pending with its reason, so the run ends SIGNOFF OPEN, not signed off.

<!-- tables: signoff -->
<!-- tables: end -->

The table below gives the CPU time of each bench at each corner in the same run, in CPU-minutes, summed over the
mismatch samples where a bench has them. The whole run's time is given under the table.

<!-- tables: cpu vco pfd_cp cp pfd outmux model loop logic -->
<!-- tables: end -->

## 2. Commands

The commands below run the benches, the model and the tests.

| Command | What it runs |
|---|---|
| `make test` | the unit tests of the measurements and the model, then `signoff run signoff/hullclock.toml`, then prints signoff/pending |
| `make bench BLOCK=name CORNER=tt` | one bench at one corner (any leaf block, or vco, pfd_cp, fbchain, calchain, model, loop); each corner's run is kept under build/blocks |
| `make loop CORNER=tt` | the loop bench at one corner: the model's inputs and the model, the settling run, then the transistor run |
| `make model CORNER=tt` | the model bench, then the loop bench, at one corner; copies the phase-noise plot to doc/ and regenerates the logic bench's plant for that corner |
| `make logic` | the logic bench (Icarus): the self-checking bench around the plant and the reset test |
| `make tables RUN="name"` | rewrites the generated results tables of the README and doc/ from build/signoff/hullclock, naming the run, and from build/blocks for benches that the sign-off run does not run |

An unknown block or corner is refused with the list of valid names. `make bank`, `make datasheet` and
`make crossings` are not built yet and fail with that message.

## 3. Sign-off

The project needs `signoff`, the sign-off command installed on this machine, which judges every row of the
specification from the project's benches. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN`
means that everything that failed is listed in signoff/pending, which CI prints after every run. The
specification's limits are locked in signoff/hullclock.limits.toml, an unchanged copy of the locked file, and
signoff/hullclock.toml adds the benches, the project's own rows and the planted faults.

Three planted faults run in every sign-off, each a patch in tests/faults/ applied to a copy of the project, and
each must turn a met row into a missed one:

| Fault | Slip | Row that must catch it |
|---|---|---|
| cp_replica_pole | the replica loop's compensation hung on pbias instead of the replica node | replica_overshoot (cp bench) |
| cp_sink_ratio | the pump's sink reference mirror drawn at twice its width, so the pump current doubles | bandwidth (model bench) |
| sweep_no_restart | the calibration sweep not restarted from the first pair after the DAC steps down | logic_failures (logic bench) |

The fourth, in the layout, comes with the drawn oscillator and stands in signoff/pending.

CI (`.ci/run`) installs what it uses (make, tcl, pip packages numpy, scipy, matplotlib and pytest), runs with an
empty HOME and calls `make test`. ngspice 45, Icarus Verilog 13, the ihp-sg13g2 kit under $PDK_ROOT and signoff come
with the machine.

## 4. Layout of the sources

The table below lists where each part lives.

| Folder | Content |
|---|---|
| circuits/ | one leaf block a file, plus the upper levels vco.sp and hullclock.sp |
| scripts/ | Tcl bench drivers: vco.tcl, pfd_cp.tcl, model.tcl (model and loop benches) with loop.tcl, logic.tcl, lib/ with shared procedures and the model's decks, and bench/ with one bench a block; tables.py for the documents' tables |
| benches/ | the behavioural oscillator and divider of the loop's settling run (never part of the IP) |
| measure/ | NumPy measurements called by the benches (frequency and settle check, counts, phase error, spur, tuning, states) |
| model/ | the phase-domain model in NumPy and SciPy, and the logic bench's plant generator |
| rtl/, tb/ | the control logic, its self-checking bench, plant and reset test |
| tests/ | unit tests of measure/, model/ and scripts/tables.py, with their inputs in tests/cases/ and the planted faults in tests/faults/ |
| signoff/ | configuration, locked limits, bench entries, the project's rows and faults, and the pending list |
| doc/ | datasheets of the oscillator, the other blocks, the model and the logic, the design review and design notes |
