# hullclock oscillator

## 1. Design

The oscillator is an NMOS cross-coupled LC oscillator with a mirrored tail source. Each drain sees one half of a
centre-tapped coil whose centre tap sits at vdd, so the drains swing around vdd. The tank is tuned by a 6-bit
differential bank (bank_cd) for the band and by a three-section varactor for the loop. A 4-bit bank from each drain to
ground (bank_cc) and a 3-bit coarse trim built the same way (bank_ct) set the common-mode capacitance, which places
the common-mode resonance near twice the carrier. Two 20 fF capacitors across the drains give the common-mode sense
node cm for the calibration path.

The cross-coupled pair, the tail and every bank switch are sg13_hv_nmos at the 0.45 um length of the 3.3 V rating,
because their terminals see the drain swing on top of vdd. The bank switches are driven to vboost (2.25 V to 2.48 V over
the corners, from the boost block) by an hv level shifter and an hv gate buffer in each bit. The midpoints of a switched
unit are held through rppd at vss when the bit is on and at vdd when it is off, so the switch junctions stay reverse
biased under the swing. The varactor is described in section 3.

The coil is a pi model outside the drawn blocks: 0.75 nH per half, coupling k = 0.18 between the halves, 12 fF of
substrate capacitance at each end and a series resistance that sets Q = coil_q in the differential mode at 5 GHz.
The coil bench gives 0.894 nH per side in the differential mode and 0.619 nH in the common mode.

The tail mirrors the 80 uA at ib 1:50. At 1:200 from 20 uA the mirror's gate, which carries the whole gate of the
tail device, relaxed with a time constant of 13 ns at tt after every change of the swing and moved the carrier by
about 0.6 MHz for each mV (note on the tail mirror's settling). The hv pair needs about 1 V of gate-source voltage
from the centre tap, so the tail sits at 0.15 V to 0.33 V and carries 3.6 mA at ss, 4.3 mA at tt and 5.2 mA at ff
(vco_core bench). The mirror multiplies the noise of ib as well, and the tail current pushes the carrier (-57.5
MHz/mA at ff, +9.9 MHz/mA at ss, model bench at commit 5cd6781), so the bias block filters its ib_vco output above
about 0.4 MHz, well below the loop bandwidth (blocks datasheet, section 1). The tail's gate itself is not filtered,
because the swing's start kicks an isolated gate by several millivolts and it would then relax over microseconds
(note "the bias block's noise kept out of the tail").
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
| ib | input | 80 uA sourced by the bias block, low-pass filtered there, mirrored 1:50 to the tail |
| vboost | input | bank gate supply from the boost block |
| vdd, vss | supply | 1.2 V, ground |

## 3. Varactor

The varactor is built from three sections of sg13_lv_pmos (rfmode=1, 0.2 um long). The RF reaches their gates
through one 315 fF cmim per side, and the gates of both sides are fed from vtune through 6 kohm of rppd each. The
channel and the well of each section are tied through a feed resistor to a tap of a 12 kohm rppd ladder from vdd,
filtered as described below. A section's capacitance falls as vtune rises past its tap less the PMOS threshold
(about 0.42 V), and the taps are staggered so that the three shifted C-V curves add up to a nearly constant slope
over the pump's window (0.3 V to vdd - 0.3 V). Because the taps follow vdd at DC, the top section stays about
0.12 V below the window's top at every corner. The sections are listed below.

| Section | Tap | Width per side | Centre of its transition at tt |
|---|---|---|---|
| 1 | 0.4 vdd | 28 um | about 0.06 V |
| 2 | 0.7 vdd | 16 um | about 0.42 V |
| 3 | vdd | 20 um | about 0.78 V |

The widths balance the two ends of the window across the corners. At ss the slope is least at the bottom of
the window, and at tt it is least at the top, so sections 1 and 2 were widened until both corners reach about the
same spread (see the note on the varactor's slope spread).

Each tap reaches its section through two RC stages (1.6 Mohm with 1 pF, then 400 kohm with 4 pF), so the taps
follow vdd at DC but not at the supply tones that the loop cannot follow. The filters carry no DC current, so the
taps keep the ladder's values exactly. The large capacitor sits at the output, because a vtune step pulls each
channel through its section's capacitance and the output capacitor holds that pull to about 2 % of the step (see
the note on the varactor's tap filter). At power-up a timer (1 Mohm with 2 pF) holds switches from each tap to both
filter nodes for 1.3 to 1.7 us, so the filters start charged and the taps settle long before the logic's bias wait
ends. Each feed resistor is sized so that the section sees the same resistance to AC ground at 2f0 as on the bare
ladder (5, 4.5 and 2 kohm), which keeps the sections' common-mode loss unchanged. The table below gives the
varactor bench's tap figures (signoff sim on commit 733eadb at each corner).

| Figure | tt | ss | ff | Condition |
|---|---|---|---|---|
| tap_ripple_1mhz_db | -43.9 dB | -47.3 dB | -40.6 dB | largest of the three channels against vdd, tank held |
| tap_ripple_10mhz_db | -67.4 dB | -67.3 dB | -67.1 dB | as above |
| tap_ripple_30mhz_db | -66.5 dB | -66.8 dB | -65.8 dB | as above |
| tap_settle_us | 1.26 us | 1.45 us | 3.58 us | supply rising from 0 V over 1 us, every channel within 1 mV of its operating point |

At 1 MHz the filtered taps therefore keep at most about 0.8 MHz/V of the bare ladder's -76 to -95 MHz/V (section
9). The filters take the area below.

| Part | Value | Area |
|---|---|---|
| cap_cmim | 17.1 pF (15.2 pF of filters, 1.9 pF of timer) | about 11,400 um2 |
| rppd | 7.0 Mohm (6 Mohm of filters, 1 Mohm of timer) | 14,000 um of 0.5 um wide resistor |

Nothing on vtune draws DC current, so the pump sees no load that would show up as a static phase error, and the
channel and the gates float for the common mode behind their feed resistors. With the tank swing added the
largest voltage across any gate-to-channel or gate-to-well pair stays below the 1.5 V allowed for the thin oxide
(varactor_peak_v of the vco bench and terminal_rating_peak_v of the varactor bench) while vtune stays inside the
pump's window. With vtune at 0 V, as during acquisition, section 3 exceeds it at ff (section 8). NMOS sections with
staggered gate taps could not reach the top of the window within that limit (see the note on the varactor's slope
spread).

The feed resistors' thermal noise modulates the tank. A gate feed moves one side's half of the varactor, and a
section's feed and tap move that section, which carries most of the slope near its centre. Taken together they
act as about 8 kohm at the full slope, which for 100 MHz/V and a loop bandwidth of 3.6 MHz is an estimate of
0.02 ps of integrated jitter (10 kHz to 78 MHz) at tt, inside the plan's 0.03 ps for the varactor's feed.
This figure is a hand estimate from the resistor values, not a simulation. The tap filters do not change it: a
section's feed holds the resistance that the feed and the ladder gave before, and the filter resistors' noise
reaches the sections only below about 100 kHz, well inside the loop bandwidth.

The rf model's internal nodes (its gate resistance, body network and non-quasi-static nodes) settle within 20 ns
of a cold start in the varactor alone and carry no slow mode (note on the tail mirror's settling).

The varactor bench drives both sides with a 5 GHz sine of the corner's swing, sweeps vtune over the window in
0.05 V steps and prints the large-signal capacitance per side, the least and greatest dC/dV of the steps and their
ratio (dcdv_spread), the Q at both ends and the largest terminal voltage. The oscillator's own slope and its
spread over the window are read by the vco bench (section 6).

## 4. Tank budget

The tank capacitance per side splits into its common-mode share C_C (from a drain to AC ground, seen in both
modes) and its differential share C_D (seen only in the differential mode, a capacitor across the drains
counting twice). The budget run of the vco bench (AC at 5 GHz, each block on its own sources, at the band code
of the carrier) prints each block's shares as budget_BLOCK_cc_ff and budget_BLOCK_cd_ff. The passive parts
outside the blocks add 12 fF of coil substrate capacitance, 2 fF (C_C) and 20 fF (C_D) of sense capacitors and
5 fF of wire estimate per side. The small-signal total exceeds what 5.0 GHz implies with the
coil's 0.894 nH, because the pair's capacitance at its balanced operating point exceeds its
average under the swing.

Every switched unit leaves capacitance when it is off, and in bank_cd that leftover is mostly common mode. A unit
shows 3.58 fF off in the differential mode and 3.09 fF off in the common mode (bank_cd bench, tt), because the switch
junctions and its gate overlap return to AC ground while its drain-source capacitance is small. The midpoint
junctions load the common mode whether the bit is on or off, so bank_cd puts about 180 fF into C_C at every code.
The hv pair adds about 425 fF of differential capacitance, which sets most of C_D. The coupling k = 0.18 was chosen
so that C_C with bCT 0 (common-mode resonance 11.1 GHz at tt) lands below the value that places the resonance at
10 GHz, and bank_ct adds the rest.

## 5. Bank units

The table below gives each bank's unit at 5 GHz, per side and per least significant unit, from the unit run of the
vco bench (AC, each bank alone, all units off then all on, vboost held at the boost block's settled output). The
differential bank is driven differentially, the other two single-ended.

<!-- tables: figures vco cd_unit_on_ff cd_unit_off_ff cd_unit_ratio cd_unit_q_on cd_unit_q_off cc_unit_on_ff cc_unit_off_ff cc_unit_q_on ct_unit_on_ff ct_unit_off_ff ct_unit_q_on -->
<!-- generated by scripts/tables.py from the sign-off run of commit 20b9cef made by .ci/run on a clean clone on 2026-12-23; do not edit -->

From the sign-off run.

| Figure | tt | ss | ff |
|---|---|---|---|
| cd_unit_on_ff | 9.767 | 10.69 | 8.832 |
| cd_unit_off_ff | 3.581 | 3.759 | 3.403 |
| cd_unit_ratio | 2.73 | 2.84 | 2.6 |
| cd_unit_q_on | 52.7 | 30.5 | 83.6 |
| cd_unit_q_off | 12.1 | 13.2 | 11.1 |
| cc_unit_on_ff | 5.922 | 6.307 | 5.408 |
| cc_unit_off_ff | 1.56 | 1.616 | 1.504 |
| cc_unit_q_on | 10.8 | 6.3 | 17.1 |
| ct_unit_on_ff | 32.18 | 34.77 | 29.18 |
| ct_unit_off_ff | 8.781 | 9.164 | 8.401 |
| ct_unit_q_on | 14.5 | 8.5 | 22.9 |

<!-- tables: end -->

The low Q of an off unit comes from its midpoint bias resistor in parallel with the small junction capacitance. The
off units store little energy, so their loss stays well below that of the coil. Two bank_cc units match one bank_cd
unit within 41 %, so a calibration step moves the carrier by less than half a code.

The switch diffusions of bank_cd are given per unit, and bits 0 and 1 take the bias resistor of bit 2, so the step
at a major carry stays within 0.71 LSB of the mean unit (carry_dnl_lsb, bank_cd bench, tt). The largest step is the
carry from code 31 to 32, and it sets the worst overlap at tt.

## 6. Tuning

The band sweep of the vco bench runs codes 8 to 63 by transient (trap, 4 ps steps, about 50 a cycle) in two decks
side by side, one at each end of the pump's window. Each deck holds one oscillator loaded by its own div_cml, with
vboost held at the boost block's settled output, bCC 0 (one kit inverter drives its four inputs) and bCT at the
logic's preset. The bench reads the preset from the control logic's reset trim table (TRIM_TABLE_RESET in
rtl/hullclock_ctrl.sv), which holds bCT 1 in every band, so the sweep reads the carrier as the IP runs it once the
band search is done. A sweep at bCT 0 reads the carrier about 1 % high (see the note on the sweep's trim
preset). The start-up margin deck stays at bCT 0, because the band search runs there. The band code steps in Gray order, so each step toggles one bit and each code starts from the settled
state of its neighbour. A cold start would take 60 ns at the first code: as the swing grows, the tail node rises
by about 35 mV (ff) and couples through the tail device's gate-drain capacitance into the mirror's gate node, which
then recovered with a time constant of about 17 ns at ff while the mirror was 1:200 (about 3 ns at tt since it is
1:50). Three short decks of 12 ns at the first
code therefore come first (one cold at mid-window, then one at each window end started from its tail average), and
each sweep deck starts with the tail node set by .ic to its own end's average and the divider's latches set apart,
and holds its first code 12 ns (note on the vco bench's seeded start). After each
step the deck holds 2.5 ns (bit 0), 3.5, 5.5, 6, 9 or 11 ns (bit 5) and then reads the last 4 ns of the slot. The
holds are set by the slow corner, where the amplitude settles slowest. The level shifter latches are set by .ic
where a deck starts. Every read must pass the settle check (less than 1 MHz between the frequencies of the two
halves of the read), and one unsettled read fails the bench. The largest drift of the run is printed as
settle_drift_mhz.

The sweep gives f_low_ghz, f_high_ghz and the worst overlap of adjacent codes (overlap), the band code whose
mid-window frequency is nearest 5.0 GHz (band_code), the mean slope there (kvco_mhz_per_v), the code step
(code_step_mhz) and the settled swings. It writes every code's frequencies and swings at both window ends to
tuning.csv in the run folder. The hv stress (hv_peak_v) and the varactor's terminal voltages (varactor_peak_v)
are the largest over the whole saved run, code steps included.

A third deck holds the band code of the carrier at the same bCT preset and steps vtune over the window in six equal segments, with 8 ns of
hold after each step for the varactor's gates. It starts with the tail node set by .ic to the average that the
low-end sweep read at that code, so the mirror's gate node is not disturbed, and with the divider's latches set
apart, since a divider left at its balanced operating point starts 10 to 20 ns after the kick at ss and moves the
carrier by about 1.5 MHz. The first read ends 12 ns after the kick. Its settled reads give the slope of every segment, the middle slope
(kvco_mid_mhz_per_v), the least and greatest (kvco_least_mhz_per_v, kvco_greatest_mhz_per_v) and their ratio
(slope_spread), and it writes the curve to slope.csv. The project holds slope_spread at 1.5 at most at every
corner, because the loop's bandwidth and peaking hold only over that spread of loop gain once vdd and the pump
code's rounding are counted.

The rows on coverage, overlap, hv stress, slope spread and the common-mode bracket are judged from these figures
at every corner. The first table below gives the rows, the second the sweep's other figures.

<!-- tables: rows tuning_low tuning_high band_overlap hv_rating vco_slope_spread cm_bracket -->
<!-- generated by scripts/tables.py from the sign-off run of commit 20b9cef made by .ci/run on a clean clone on 2026-12-23; do not edit -->

| Row | Unit | tt | ss | ff | Netlist |
|---|---|---|---|---|---|
| tuning_low | GHz | 4.638 | 4.452 | 4.727 | schematic |
| tuning_high | GHz | 5.499 | 5.303 | 5.548 | schematic |
| band_overlap |  | 0.493 | 0.476 | 0.634 | schematic |
| hv_rating | V | 2.836 | 2.703 | 2.944 | schematic |
| vco_slope_spread |  | 1.247 | 1.227 | 1.166 | schematic |
| cm_bracket |  | 1 | 1 | 1 | schematic |

<!-- tables: end -->

<!-- tables: figures vco band_code kvco_mid_mhz_per_v kvco_least_mhz_per_v kvco_greatest_mhz_per_v code_step_mhz swing_v varactor_peak_v startup_margin settle_drift_mhz -->
<!-- generated by scripts/tables.py from the sign-off run of commit 20b9cef made by .ci/run on a clean clone on 2026-12-23; do not edit -->

From the sign-off run.

| Figure | tt | ss | ff |
|---|---|---|---|
| band_code | 36 | 24 | 42 |
| kvco_mid_mhz_per_v | 103.4 | 93 | 104.4 |
| kvco_least_mhz_per_v | 87 | 90.5 | 91.7 |
| kvco_greatest_mhz_per_v | 108.5 | 111 | 106.9 |
| code_step_mhz | 14.27 | 17.72 | 11.37 |
| swing_v | 0.421 | 0.249 | 0.54 |
| varactor_peak_v | 1.201 | 1.14 | 1.324 |
| startup_margin | 2.07 | 1.18 | 3.22 |
| settle_drift_mhz | 0.066 | 0.61 | 0.293 |

<!-- tables: end -->

The vco bench runs its sweep and slope deck with bCT at the logic's preset and with the varactor's tap filters of
section 3 (the precharge switches are off in every deck of the bench), so the two tables above give those figures.
Against the bare ladder (tt and ff at commit 6a50de4, ss at commit cff3eb6) the range moves by less than 1 MHz, the
middle slope falls by 3 to 4 %, because a vtune step still pulls each channel by about 2 % on the filter's output
(see the note on the varactor's tap filter), and the slope spread falls at tt and ss. Since the timer's inverter is
part of the varactor, varactor_peak_v at ss is that inverter's output at vdd.

## 7. Common-mode resonance

The common-mode resonance is taken by AC, with equal currents into both drains, where the common-mode reactance
crosses zero. It is given below for calibration pairs 0 and 7 of the band code of the carrier (pair i lowers bCD
by i and raises bCC by 2i), with bCT from the trim table, at both window ends. The common-mode Q is below 1 (see
the note on the broad common-mode resonance), so the resonance is broad.

The table below gives these resonances (pairs 0 and 7 at the low and high window ends), the bracket, the best bCT at
the corner and one bCT step in band codes.

<!-- tables: figures vco f_cm_pair0_low_ghz f_cm_pair7_low_ghz f_cm_pair0_high_ghz f_cm_pair7_high_ghz cm_bracket ct_best ct_step_codes cc_per_cd_step -->
<!-- generated by scripts/tables.py from the sign-off run of commit 20b9cef made by .ci/run on a clean clone on 2026-12-23; do not edit -->

From the sign-off run.

| Figure | tt | ss | ff |
|---|---|---|---|
| f_cm_pair0_low_ghz | 10.53 | 10.54 | 10.43 |
| f_cm_pair7_low_ghz | 9.392 | 9.609 | 9.606 |
| f_cm_pair0_high_ghz | 10.54 | 10.55 | 10.45 |
| f_cm_pair7_high_ghz | 9.401 | 9.618 | 9.615 |
| cm_bracket | 1 | 1 | 1 |
| ct_best | 1 | 1 | 1 |
| ct_step_codes | 3.78 | 3.69 | 3.83 |
| cc_per_cd_step | 1.41 | 1.353 | 1.438 |

<!-- tables: end -->

The trim table holds bCT 1 for every band (bCD[5:3] = 0 to 7). One bCT step moves the carrier by ct_step_codes band
codes, which the start-up logic must subtract from the band found. Two bCC steps add more capacitance than one bCD
step removes (cc_per_cd_step), so the carrier falls by a fraction of a code per calibration pair.

## 8. Terminal ratings

The sg13_hv devices are rated 3.3 V and the sg13_lv devices 1.5 V across any terminal pair. The bench finds every
MOS device below the oscillator and its div_cml load from the circuit files (scripts/lib/ratings.tcl) and measures
each distinct terminal pair once. hv_peak_v is the largest over the hv pairs during both sweeps, code steps
included, and varactor_peak_v the largest over the varactor's pairs in the same decks.

The sweeps stay inside the pump's window, but vtune reaches both rails during acquisition. Two more decks therefore
hold vtune at 0 V and at vdd, each at the code with the largest settled swing at the nearer window end, seeded with
that code's tail average. They read the last 4 ns of a 12 ns slot, which must pass the settle check, and the peaks
of all 123 lv pairs are taken over that read. A section's gate follows vtune and its channel sits on a fixed tap, so
the DC part of its gate-to-channel voltage is linear in vtune and largest at a rail, and the rails are taken as the
bound over the whole range. The project holds the larger of the two (lv_peak_v) at 1.5 V at every corner
(lv_rating). The table below gives the figures from the runs named in section 6.

| Figure | Unit | tt | ss | ff |
|---|---|---|---|---|
| lv_peak_low_v (vtune 0 V) | V | 1.486 | 1.301 | 1.602 |
| lv_peak_high_v (vtune vdd) | V | 1.204 | 1.141 | 1.275 |
| band code of the reads (0 V, vdd) | | 63, 63 | 19, 27 | 63, 63 |
| lv_rating (lv_peak_v) | V | 1.486 | 1.301 | 1.602 |

lv_rating is missed at ff. With vtune at 0 V the gates of section 3 sit at 0 V while its channel and well sit at vdd
(1.26 V), and the tank's swing reaches the gates through the coupling capacitors and adds about 0.35 V. At vdd the
largest lv pair is a bank driver's input or the divider's output, at about vdd. The tap filters keep the taps'
DC values, so they leave this row as it was. The fix in the plan feeds the sections' channels from staggered
fractions of vtune and holds the gates at vdd/2, which keeps every pair near vdd/2 plus the gate swing, but a
divider on vtune draws DC current from the pump (see the note on the varactor's lv rating). A tap reference below
vdd would need the sections restaggered (see the note on the varactor's taps from the bias current), which was not
done. The row stands as a miss.

## 9. Supply pushing

The supply reaches the carrier through six paths. The varactor's taps set its sections' C-V curves, the coil's
centre tap sets the tank's common mode and with it the reverse bias of the pair's and the banks' junctions and the
tail's headroom, the bias block sets the tail current through ib, the banks hold their off midpoints at vdd, the
divider and the calibration buffer load the tank, and the boost's output follows twice vdd. The tap filters of
section 3 remove the first path at the tones of the supply rows. The other paths are set by the tank's own supply,
so they remain.

The share of each path was read from twin decks (hand-run, not part of a bench). Each deck holds copies of the
oscillator group of the model bench (oscillator, bias block, div_cml, cal_buf and peak_det, with lf on vtune and
no pump), each with one supply net per path. Every copy starts from the settled state of the model's start-up deck
at the corner's band code and lock point (tt band 36 at 0.656 V, ss band 24 at 0.592 V, ff band 43 at 0.605 V, from
the loop inputs in the tests). One copy in each deck is left alone. In every other copy the net of one path steps
by 20 mV (vboost by 40 mV, since the boost doubles vdd) 2 ns after the start, with a 100 ps edge. The carrier is read from the zero
crossings over 4 ns windows centred 6 ns and 58 ns after the step, against the unstepped copy over the same
windows. The early read counts for the tones at 10 and 30 MHz, the late read for 1 MHz, since the varactor's body
network and the tail's mirror relax within about 60 ns. At tt a copy with every path stepped agrees with the sum
of the single paths within 1.3 MHz/V. The table below gives the pushing per volt of vdd with the tap filters
(circuits of commit 799dd8e) and the taps' path of the bare ladder before them (commit 62e7963).

| Path | tt, 6 ns | tt, 58 ns | ss, 6 ns | ss, 58 ns | ff, 6 ns | ff, 58 ns |
|---|---|---|---|---|---|---|
| varactor taps, filtered | -0.0 | -0.1 | -0.6 | +0.1 | -1.2 | +1.3 |
| tank common mode (coil centre tap) | +48.4 | +34.7 | +138.2 | +83.2 | -115.4 | -20.2 |
| banks (midpoints and drivers) | +26.2 | +26.2 | +36.7 | +37.3 | +22.9 | +22.7 |
| bias block (ib to the tail) | -6.1 | -7.0 | +4.2 | +3.6 | -30.7 | -33.0 |
| divider and calibration buffer | -4.3 | -4.4 | -8.8 | -8.4 | -2.9 | -2.7 |
| boost (vboost at twice the step) | +9.2 | +9.5 | +17.3 | +17.5 | +1.8 | +2.0 |
| every path together | +72.1 | +59.0 | +187.0 | +133.3 | -125.5 | -29.9 |
| varactor taps on the bare ladder | -89.4 | -95.2 | -84.8 | -90.6 | -75.7 | -84.3 |

All figures are in MHz/V. The filtered taps were read alone at tt only. At ss and ff their figures are the copy
with every path stepped less the sum of the others, so they hold only to the accuracy of that sum (about 1.3 MHz/V
at tt). The boost figures at ss and ff come from the decks of commit 62e7963, since the boost and its load do not
include the varactor's taps.

A supply tone of amplitude A at fm gives sidebands of K A |E| / (2 fm) in lock, where K is the pushing at that
tone and E the loop's error transfer (0.36 to 0.50 at 1 MHz at tt and about 1 above 5 MHz). The budget allows
about 4.0 to 5.6 MHz/V at 1 MHz, 20 MHz/V at 10 MHz and 60 MHz/V at 30 MHz. Six more twin decks drove every path
of the filtered oscillator with a sine instead of the step (10 mV, vboost 20 mV) for 200 ns at 10 MHz and 100 ns at
30 MHz, and the sideband was fitted to the phase against the unstepped copy from 22 ns on. At 10 MHz these tone
runs agree with the 6 ns read within 1.1 dB. At 30 MHz the 6 ns read is up to 8.6 dB low (ff), because the tank's
path reacts within the first 4 ns. The table below gives the sideband for a 10 mV tone, with |E| at 0.5 at 1 MHz
at every corner and at 1 above, and the largest tone that gives -40 dBc, taken from the worse of the two figures.

| Tone | tt | ss | ff | Bare ladder, worst corner |
|---|---|---|---|---|
| 1 MHz, 10 mV, 58 ns read | -16.6 dBc | -9.5 dBc | -22.5 dBc | -10.8 dBc (ff) |
| 10 MHz, 10 mV, 6 ns read | -28.9 dBc | -20.6 dBc | -24.0 dBc | -20.0 dBc (ff) |
| 10 MHz, 10 mV, tone run | -27.8 dBc | -21.6 dBc | -24.3 dBc | not run |
| 30 MHz, 10 mV, 6 ns read | -38.4 dBc | -30.1 dBc | -33.6 dBc | -29.5 dBc (ff) |
| 30 MHz, 10 mV, tone run | -35.1 dBc | -29.2 dBc | -25.0 dBc | not run |
| 1 MHz tone for -40 dBc | 0.68 mV | 0.30 mV | 1.34 mV | |
| 10 MHz tone for -40 dBc | 2.45 mV | 1.07 mV | 1.58 mV | |
| 30 MHz tone for -40 dBc | 5.7 mV | 2.9 mV | 1.8 mV | |

No tone run was made at 1 MHz, which would need about 2 us of oscillator per copy. The 1 MHz figures rest on the
58 ns read alone, and the bias block's filter and the varactor's body network may still move after it.

The supply rows are missed at every tone at every corner. The tank's common mode is the largest path, and it
changes sign between the corners. It was not split further. Its likely causes are the pair's and the banks'
junctions, whose capacitance falls as the common mode rises (ss), and the tail, which sits in triode at 0.15 to
0.33 V and gains current as the common mode rises, while the carrier falls with the tail current at ff
(-57.5 MHz/mA). The banks add 23 to 37 MHz/V through their off midpoints. The bias block's ib_vco changes by about
37 %/V at DC (hand-run DC sweep at tt), of which its 0.4 MHz filter passes only a part within 58 ns. The bare ladder
cancelled part of the tank's path at tt and ss, so the filtered taps read higher there, and the worst corner is
about as bad as before by the step reads (ss with the filter, ff without it). Meeting the rows needs a regulated supply for the
coil's centre tap, the banks and the bias block, whose ripple stays within the tones above, which is at least
about 30 dB of rejection at 1 MHz for a 10 mV tone on vdd. No regulator is part of the design. The attempts at the
1 MHz row are in the note on the oscillator's supply pushing.

## 10. Temperature

The carrier falls with temperature by about 1 MHz/K at every corner, so a part locked at one end of −40 to 125 °C
leaves the pump's window after a few tens of kelvin and the logic tracks the band while locked. The slope comes
from the cross-coupled pair and from the tail current's temperature coefficient, which the bias block sets. The
varactor, the banks and the loads add less than 0.1 MHz/K together.

The figures of this section come from hand-run decks of the oscillator group with its loads in the IP (vco with
the bias block, div_cml, cal_buf, peak_det and the boost clocked from the reference), circuits of commit 62e7963,
at the corner's process, vdd and coil Q and at the lock band and vtune of the sign-off run of commit 367ab71 (bCC
0, bCT 1). Each deck runs 60 ns from a cold start (trap, 4 ps steps, rshunt=1e12 because the boost's
operating point fails without it at tt −40 °C), and each carrier is read over the last 4 ns
within 0.08 MHz between the read's halves and within 1 MHz of the read ending 16 ns earlier. No bench row holds
these figures.

### 10.1 Slope

The table below gives the settled carrier at each temperature and the slope from −40 to 125 °C.

| Corner | Band, vtune | −40 °C (GHz) | 27 °C (GHz) | 125 °C (GHz) | Slope (MHz/K) | Swing, −40 to 125 °C (V) |
|---|---|---|---|---|---|---|
| tt | 36, 0.656 V | 5.0770 | 5.0026 | 4.8931 | −1.114 | 0.82 to 0.94 |
| ss | 24, 0.592 V | 5.1623 | 5.0913 | 4.9980 | −0.996 | 0.55 to 0.63 |
| ff | 43, 0.605 V | 5.0051 | 4.9366 | 4.8246 | −1.094 | 1.06 to 1.19 |

The swing is the differential peak. The design review's point at tt (band 39, vtune 0.64 V) reads 5.0373, 4.9648
and 4.8577 GHz in the same decks, −1.089 MHz/K.

### 10.2 Cause

Each block's share is found by holding that block's MOS devices and rppd resistors at 27 °C through the kit's
trise instance parameter while the rest of the group runs at the deck's temperature. A share is the slope less
the slope with the block held. The table below gives the shares.

| Block | tt (MHz/K) | ss (MHz/K) | ff (MHz/K) |
|---|---|---|---|
| pair (xm1, xm2 of vco_core) | −0.780 | −1.120 | −0.389 |
| bias block (tail current through ib_vco) | −0.278 | +0.211 | −0.887 |
| tail mirror (xbias, xtail of vco_core) | +0.062 | | |
| bank_cd | −0.040 | | |
| varactor | −0.039 | | |
| bank_cc and bank_ct | −0.007 | | |
| div_cml | +0.010 | | |
| boost, cal_buf, peak_det | 0.000 | | |
| pair and bias block together | −1.106 | | |
| every block (cap_cmim's TC1 remains) | −1.110 | | |

The bias block's share changes sign between ss and ff, as the tail current's pushing does (up at ss, down at ff,
section 1). The pair's share is not carried by its junctions, and a pair narrowed from 150 to 120 um lowers the
slope by 10 % only (note on the temperature slope). No circuit was changed for the slope, because the pair sets
the start-up margin and the tail current's coefficient belongs to the bias block. With that current flat in
temperature the slope at tt would be −0.836 MHz/K.

The varactor's taps cannot carry a correction. At the lock point the tuning slope is 110 MHz/V at tt, and a
section's capacitance follows vtune less its tap, so cancelling the whole slope would need every tap to fall by
10.1 mV/K (1.67 V over the range). Taps falling by 0.35 mV/K each would cancel the varactor's own share.

### 10.3 Common-mode resonance

Calibration is meant to place the common-mode resonance at twice the carrier at the temperature of lock. As built
it does not: the common-mode Q is below 1, so the second harmonic at cm moves by less than one DAC step over the
eight pairs and the sweep stops on its first pair. With temperature
the resonance rises while the carrier falls. The resonance is taken as in section 7, at the group's operating
point with vboost held at the transient's settled value, so it is the drift at the bias point, without the swing.
The table below gives the moves from −40 to 125 °C of calibration pair 0, at the lock band and after band tracking
has stepped bank_cd down by the codes that bring the carrier back nearest to its value at −40 °C.

| Figure | tt | ss | ff |
|---|---|---|---|
| detuning (resonance less twice the carrier), move at the lock band (MHz) | +691 | +776 | +640 |
| bank_cd codes stepped by tracking | 13 | 10 | 15 |
| detuning, move after tracking (MHz) | +84 | +267 | +87 |
| sweep reach, pair 0 to 7 at −40 °C (MHz) | 1124 | 928 | 808 |
| one bank_cc code at 27 °C (MHz) | 71 | 75 | 66 |

Tracking cancels most of the detuning only where its codes cross a major carry of bank_cd, whose units load the
common mode unevenly. Over pairs 0 to 7 the detuning ends 0.5 to 2.7 pair steps high after 165 K, inside the
sweep's reach but no longer within half a step of the calibrated pair. A re-centre would take 0.09 to 0.14 bank_cc
codes per bank_cd step where a major carry is crossed (tt, ff), 0.44 where none is (tt, pairs 5 to 7) and 0.36 to
0.47 at ss, so no fixed ratio follows the resonance (note on the common-mode resonance over temperature).

## 11. Benches

The benches below belong to the oscillator. Each prints its figures with the run that made them.

| Bench | Cells | Figures |
|---|---|---|
| coil | coil | l_dm_nh, l_cm_nh, q_dm, coupling |
| varactor | varactor | c_low_ff, c_high_ff, delta_c_ff, q_low, q_high, dcdv_least_ff_per_v, dcdv_greatest_ff_per_v, dcdv_spread, terminal_peak_v, terminal_rating_peak_v, tap_settle_us, tap_ripple_1mhz_db, tap_ripple_10mhz_db, tap_ripple_30mhz_db; cv.csv |
| vco_core | vco_core | tail_ma, tail_v, ib_v, g_dm_ms, c_dm_ff, g_cm_ms, c_cm_ff |
| bank_cd, bank_cc, bank_ct | each bank | unit_on_ff, unit_off_ff, ratio, q_on, q_off, cm_on_ff, cm_off_ff, carry_dnl_lsb, gate and midpoint voltages |
| vco | coil, varactor, vco_core, three banks, boost, div_cml | sections 4 to 8, bank units, tank budget, start-up margin, terminal peaks, CPU time of each deck (cpu_DECK_s) and in all (cpu_s); tuning.csv, slope.csv |

Nearly all of the vco bench's CPU time goes into the two sweep decks of 436.5 ns each and the slope deck of 84 ns.
The two rail decks of 12 ns add about 20 CPU seconds a corner.
A PSP oscillator copy with its three banks and divider costs 1.5 to 2.2 CPU seconds per simulated nanosecond at
4 ps steps, depending on the machine's load, and about half of that goes into bank_cc and bank_ct, which hold their codes through the sweep.
The 119 settled reads of 4 ns alone take about 13 CPU minutes, so the bench stays above the 12 CPU minutes a
corner that CI can give it (see the note on the bench's CPU time). The two sweep decks and the AC decks run side by
side, after the bank units, the start-up margin and the three seed decks, so the bench runs at most two decks at
once, and the slope deck follows the sweeps, because it needs their band code and tail node. The rail decks run
one after the other beside the slope deck.
