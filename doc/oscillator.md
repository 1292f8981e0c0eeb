# hullclock oscillator

## 1. Design

The oscillator is an NMOS cross-coupled LC oscillator with a mirrored tail source. Each drain sees one half of a
centre-tapped coil whose centre tap sits at vdd, so the drains swing around vdd. The tank is tuned by a 6-bit
differential bank (bank_cd) for the band and by one varactor pair for the loop. A 4-bit bank from each drain to
ground (bank_cc) and a 3-bit coarse trim built the same way (bank_ct) set the common-mode capacitance, which places
the common-mode resonance near twice the carrier. Two 20 fF capacitors across the drains give the common-mode sense
node cm for the calibration path.

The cross-coupled pair, the tail and every bank switch are sg13_hv_nmos at the 0.45 um length of the 3.3 V rating,
because their terminals see the drain swing on top of vdd. The bank switches are driven to vboost (2.25 V to 2.48 V over
the corners, from the boost block) by an hv level shifter and an hv gate buffer in each bit. The midpoints of a switched
unit are held through rppd at vss when the bit is on and at vdd when it is off, so the switch junctions stay reverse
biased under the swing. The varactor pair is sg13_lv_nmos with rfmode=1 (120 um at 0.2 um a side), coupled to the
tank through 670 fF of cmim, with its gates held at vdd/2 and its channel fed from vtune through rppd. It floats
for the common mode.

The coil is a pi model outside the drawn blocks: 0.75 nH per half, coupling k = 0.18 between the halves, 12 fF of
substrate capacitance at each end and a series resistance that sets Q = coil_q in the differential mode at 5 GHz.
The coil bench gives 0.894 nH per side in the differential mode and 0.619 nH in the common mode.

The tail mirrors the 20 uA at ib 1:200. The hv pair needs about 1 V of gate-source voltage from the centre tap, so
the tail sits at 0.15 V to 0.33 V and carries 3.6 mA at ss, 4.3 mA at tt and 5.2 mA at ff (vco_core bench).
The pair is 150 um a side in 2 um fingers. A wider pair gives less negative conductance at 5 GHz, because the
channel loss behind its gate capacitance grows faster than its gm (see the note on the pair's channel loss).

## 2. Pins

The table below lists the pins of the upper level circuits/vco.sp.

| Pin | Direction | Description |
|---|---|---|
| outp, outn | output | tank, swinging around vdd; loaded by div_cml |
| cm | output | common-mode sense node, needs a DC path outside (calibration buffer input) |
| vtune | input | varactor control, 0.3 V to vdd - 0.3 V |
| bcd5 to bcd0 | input | band code, 1.2 V logic, codes 8 to 63 used |
| bcc3 to bcc0 | input | common-mode calibration code, 0 to 14 used |
| bct2 to bct0 | input | common-mode trim code, from the trim table |
| ib | input | 20 uA sourced by the bias block, mirrored 1:200 to the tail |
| vboost | input | bank gate supply from the boost block |
| vdd, vss | supply | 1.2 V, ground |

## 3. Tank budget

The table below splits the tank capacitance per side at typical into its common-mode share C_C (from a drain to AC
ground, seen in both modes) and its differential share C_D (seen only in the differential mode, a capacitor across
the drains counting twice). The block figures come from the budget run of the vco bench at tt (AC at 5 GHz, each
block on its own sources, band code 35, bCT 1, bCC 0, vtune 0.6 V), the passive figures are netlist values.

| Contribution | C_C (fF) | C_D (fF) | Source |
|---|---|---|---|
| vco_core (pair junctions, gate-source, tail node) | 121 | 426 | budget run |
| varactor (cmim coupling, floating pair) | 10 | 73 | budget run |
| bank_cd, code 35 (on units and leftover of off units) | 180 | 263 | budget run |
| bank_cc, code 0 (leftover) | 23 | 0 | budget run |
| bank_ct, code 1 | 77 | 5 | budget run |
| div_cml input | 33 | -4 | budget run |
| coil substrate, one end | 12 | 0 | netlist |
| sense capacitors (cm floats in common mode) | 2 | 20 | netlist |
| wire estimates on outp and outn | 5 | 0 | netlist |
| total | 463 | 783 | |

This budget was taken with the earlier 80 um varactor. The 120 um varactor adds about 35 fF of C_D per side
(budget run of the vco bench at ss: 109 fF of varactor C_D).

The small-signal total of 1.25 pF is about 10 % above the 1.13 pF that 5.0 GHz implies with the coil's 0.894 nH,
because the pair's capacitance at its balanced operating point exceeds its average under the swing. The ratio
C_C/C_D is 0.59 against (1+k)/(3-5k) = 0.56 at k = 0.18.

Every switched unit leaves capacitance when it is off, and in bank_cd that leftover is mostly common mode. A unit
shows 3.58 fF off in the differential mode and 3.09 fF off in the common mode (bank_cd bench, tt), because the switch
junctions and its gate overlap return to AC ground while its drain-source capacitance is small. The midpoint
junctions load the common mode whether the bit is on or off, so bank_cd puts about 180 fF into C_C at every code.
The hv pair adds about 425 fF of differential capacitance, which sets most of C_D. The coupling k = 0.18 was chosen
so that C_C with bCT 0 (common-mode resonance 11.1 GHz at tt) lands below the value that places the resonance at
10 GHz, and bank_ct adds the rest.

## 4. Bank units

The table below gives each bank's unit at 5 GHz at typical, per side and per least significant unit, from the unit
run of the vco bench at tt (AC, each bank alone, all units off then all on, vboost held at the boost block's
settled 2.37 V). The differential bank is driven differentially, the other two single-ended.

| Bank | Unit on (fF) | Unit off (fF) | On/off | Q on | Q off |
|---|---|---|---|---|---|
| bank_cd | 9.77 | 3.58 | 2.73 | 52.7 | 12.1 |
| bank_cc | 5.92 | 1.56 | 3.80 | 10.8 | 4.9 |
| bank_ct | 32.2 | 8.78 | 3.66 | 14.5 | 12.9 |

The low Q of an off unit comes from its midpoint bias resistor in parallel with the small junction capacitance. The
off units store little energy, so their loss stays well below that of the coil. Two bank_cc units match one bank_cd
unit within 41 %, so a calibration step moves the carrier by less than half a code.

The switch diffusions of bank_cd are given per unit, and bits 0 and 1 take the bias resistor of bit 2, so the step
at a major carry stays within 0.71 LSB of the mean unit (carry_dnl_lsb, bank_cd bench, tt). The largest step is the
carry from code 31 to 32, and it sets the worst overlap at tt.

## 5. Tuning

The band sweep of the vco bench runs codes 8 to 63 by transient (trap, 4 ps steps, about 50 a cycle) on two copies
of the oscillator, one at each end of the pump's window, each loaded by its own div_cml, with vboost held at the
boost block's settled output. Every code starts from its own operating point with a 0.1 ns current kick scaled to
the settled swing, and the frequency is read over two cycles after 0.3 ns. Readings from longer runs at ss lie 2 to
7 MHz higher, by nearly the same amount at neighbouring codes. The table below gives its figures. The limits are
the specification's.

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| f_low_ghz | 4.618 | 4.485 | 4.684 | at most 4.85 |
| f_high_ghz | 5.474 | 5.331 | 5.467 | at least 5.10 |
| overlap, worst adjacent pair | 0.398 (code 31) | -0.082 (code 31) | 0.554 (code 31) | at least 0.25 |
| hv_peak_v | 2.417 | 2.265 | 2.542 | at most 3.3 |
| band code of 5.0 GHz | 35 | 26 | 37 | |
| Kvco at that code (MHz/V) | 80.5 | 47.6 | 88.1 | |
| code step at that code (MHz) | 14.4 | 14.7 | 11.6 | |
| largest drain swing above vdd (V) | 0.462 | 0.220 | 0.614 | |
| vboost from the boost block (V) | 2.371 | 2.256 | 2.484 | |
| start-up margin, worst of codes 8 and 63 | 2.02 | 1.16 | 3.07 | at least 2 |

The start-up margin is the core's negative conductance over the rest of the tank's loss where the two resonate
(AC, each on its own sources). It misses at ss, where the pair gives 6.7 mS against 5.7 mS of loss at code 63, about 3.9 mS
of it in the coil at Q = 10. The pair cannot give more at the oscillator's 4 mA (see the note on the pair's channel
loss), so the margin needs more current than the power budget holds or a coil of higher Q. The swing at ss is
about half of that at tt.

The overlap misses at ss. The varactor moves the carrier by only about 24 MHz over the window there (49 MHz at
tt), because the swing is half as large and the window is 0.54 V, while a code still moves it by about 14 MHz and
the carry from code 31 to 32 by 25.7 MHz. The next worst pairs are the carries at codes 47 (-0.01) and 15 (0.04),
and every other pair overlaps by 0.09 or more. A pass at ss needs the carry steps closer to the mean unit (the LSB unit still falls about
1.7 fF short of an MSB unit) and a varactor range near 35 MHz at ss.

The table above was run with an 80 um varactor behind 440 fF. The varactor was then enlarged to 120 um behind
670 fF to widen its range at ss. On the vco bench (schematic) this gave, at tt: f_low_ghz 4.529, f_high_ghz 5.353,
overlap 0.584, hv_peak_v 2.414, band code 28, Kvco 117 MHz/V; at ss: f_low_ghz 4.414, f_high_ghz 5.215,
overlap 0.080 (code 31), hv_peak_v 2.26, band code 20, Kvco 54 MHz/V, start-up margin 1.10. The ff column was not
rerun by hand. The sign-off run gives the committed design's figures at every corner (README, section 1), and the
three attempts on the ss overlap are kept in the note on the band overlap at the slow corner.

The tt run used a 0.8 us boost run (vboost settled at 2.371 V). The boost run was then lengthened to 1.4 us,
because at ss vboost still rose by 23 mV between 0.6 us and 0.8 us, and the ss and ff runs used the longer one.

## 6. Common-mode resonance

The common-mode resonance is taken by AC, with equal currents into both drains, where the common-mode reactance
crosses zero. It is given below for calibration pairs 0 and 7 of the band code of the carrier (pair i lowers bCD
by i and raises bCC by 2i), with bCT from the trim table, at both window ends. The common-mode Q is below 1 (see
the note on the broad common-mode resonance), so the resonance is broad.

| Figure | tt | ss | ff |
|---|---|---|---|
| bCT from the table | 1 | 1 | 1 |
| pair 0, vtune 0.3 V (GHz) | 10.701 | 10.691 | 10.594 |
| pair 7, vtune 0.3 V (GHz) | 9.520 | 9.715 | 9.477 |
| pair 0, vtune vdd - 0.3 V (GHz) | 10.700 | 10.689 | 10.592 |
| pair 7, vtune vdd - 0.3 V (GHz) | 9.519 | 9.714 | 9.475 |
| cm_bracket | 1 | 1 | 1 |
| best bCT at this corner | 1 | 1 | 1 |
| ct_step_codes | 3.78 | 3.69 | 3.83 |

The trim table holds bCT 1 for every band (bCD[5:3] = 0 to 7). One bCT step moves the carrier by ct_step_codes band
codes, which the start-up logic must subtract from the band found. Two bCC steps add more capacitance than one bCD
step removes (1.41 at tt), so the carrier falls by a fraction of a code per calibration pair.

## 7. Benches

The benches below belong to the oscillator. CPU times are user seconds of one run on a machine shared with other
runs, so they read high.

| Bench | Cells | Figures | CPU tt / ss / ff |
|---|---|---|---|
| coil | coil | l_dm_nh, l_cm_nh, q_dm, coupling | 3 / 2 / 2 s |
| varactor | varactor | c_low_ff, c_high_ff, delta_c_ff, q_low, q_high, terminal_peak_v | 3 / 3 / 3 s |
| vco_core | vco_core | tail_ma, tail_v, ib_v, g_dm_ms, c_dm_ff, g_cm_ms, c_cm_ff | 2 / 2 / 2 s |
| bank_cd, bank_cc, bank_ct | each bank | unit_on_ff, unit_off_ff, ratio, q_on, q_off, cm_on_ff, cm_off_ff, carry_dnl_lsb, gate and midpoint voltages | 3 to 7 s each |
| vco | coil, varactor, vco_core, three banks, boost, div_cml | section 5 and 6 figures, bank units, tank budget | 497 / 356 / 563 s |

The vco bench takes 6 to 9.5 CPU minutes a corner (ss is the fastest) against a budget of 6, so its entry sets 12
minutes. Nearly all of
it is the band sweep, which resets the deck for every code (1.8 s each, because an operating point started from
the previous code leaves a level shifter latch in its old state) and runs two copies of about 170 PSP devices for
about 250 steps a code. Shorter reads would lose the two full cycles that the frequency needs at 4.4 GHz.
