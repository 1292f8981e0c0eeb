# hullclock blocks other than the oscillator

Every figure below comes from the block's own bench (`make bench BLOCK=name CORNER=c`, which runs
`signoff sim` on the schematic with the kit's corner models) at tt, ss and ff, unless a line names another run.
The oscillator and its banks are in the oscillator datasheet. Where a block's design changed after the figures
were taken, the text says so.

## 1. Bias

The bias block is a beta multiplier (NMOS pair at 1:4, 12.5 kOhm rppd, 10 uA a branch) with a start-up circuit and
four PMOS outputs that each source 20 uA into an NMOS diode of the block they feed. This differs from the plan's
sink outputs, because every block that takes a bias current has an NMOS tail and no room for a PMOS diode (vco_core
has no vdd pin). The table below gives the bias bench's figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| each output (uA) | 20.03 | 24.49 | 18.52 |
| start-up from en to 90 % (ns) | 5.4 | 9.1 | 3.6 |
| change for vdd ±5 % (%) | 4.2 | 4.2 | 4.2 |
| supply current, outputs on (uA) | 100.6 | 122.8 | 93.3 |

Outside CI, at ss and −40 °C the output is 12.6 uA, and at ff, 125 °C and 1.14 V it is 34.3 uA. Blocks that mirror
it must tolerate that spread.

## 2. Boost

The boost block is a cross-coupled voltage doubler on hv devices, clocked by the 78.125 MHz logic clock, with an
rppd and cmim output filter. It drives the gates of the bank switches through their level shifters. The table
below gives its bench figures with a 2 pF load, a 10 MOhm leak and a 1 pF gate step.

| Figure | tt | ss | ff |
|---|---|---|---|
| vboost (V) | 2.370 | 2.254 | 2.482 |
| ripple at 78.125 MHz (mV) | 0.056 | 0.046 | 0.095 |
| start-up to 90 % (us) | 0.35 | 0.51 | 0.27 |
| droop from the 1 pF gate step (mV) | 170 | 161 | 179 |
| largest lv terminal pair (V, rating 1.5) | 1.36 | 1.27 | 1.40 |
| largest hv terminal pair (V, rating 3.3) | 2.47 | 2.35 | 2.54 |

## 3. Phase detector, pump and filter

The PFD is two kit flip-flops (sg13g2_dfrbp_1) whose resets are driven by one sg13g2_nand2_2. The plan's extra
150 ps reset delay was removed, because the flip-flops' own reset time already gives an overlap pulse of 362 ps at
tt with no dead zone (gain at ±5 ps within 0.96 to 1.26 of the gain at ±20 ps). Two lock samplers flag a late pulse:
lk samples up OR dn 1 ns after each reference edge, lkfb 1 ns after each feedback edge, so both signs of error are
seen. The pump is current steering with 40 uA units (code 11 gives 440 uA at tt). Its reference puts 0.4·vdd across
rppd segments matched to the filter's R1, a replica amplifier sets the up source, and a buffer with an 80 uA tail
holds the dump node at vtune. hold presets vtune to vdd/2 through a 20 kOhm/20 kOhm rppd divider. The filter is
R1 12.1 kOhm, C1 44 pF and C2 1.42 pF. The table below gives the block benches' figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| PFD overlap pulse (ps) | 362 | 510 | 266 |
| pump code 11, up and down at vdd/2 (uA) | 439 / 440 | 360 / 361 | 543 / 543 |
| pump match, codes 4, 11, 15 over the window (worst %) | 1.7 | 1.7 | 2.6 |
| preset error against vdd/2 (mV) | −2.6 | −3.1 | −1.3 |
| lk, lkfb in lock | 0, 0 | 0, 0 | 0, 0 |
| lk with feedback 2 ns late, lkfb with feedback 2 ns early | 1, 1 | 1, 1 | 1, 1 |

The pfd_cp bench holds the static phase error and the reference spur. Its oscillator gain comes from its own search
for the 5.0 GHz band code at the corner. The table below gives its figures with ten mismatch samples at each corner,
run before the varactor was enlarged (the spur scales with the oscillator gain).

| Figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| static phase error, ten samples (ps) | −10.8 to +23.1 | −23.4 to +21.4 | −11.4 to +18.6 | ±50 |
| reference spur, nominal (dBc) | −71.2 | −72.0 | −68.8 | −42 |

## 4. Dividers and output

div_cml is a CML divide-by-2 that takes the tank through 75 fF and rppd bias. cml2cmos converts its output to rail
to rail, div_tspc divides by two from any start state, and outmux selects 2.5 or 1.25 GHz through a glitch-free
clock switch that retimes sel in each clock domain, then drives 200 fF. The table below gives the benches' figures.

| Figure | tt | ss | ff |
|---|---|---|---|
| div_cml highest input that divides (GHz) | 11 | 9.5 | 11 |
| div_cml power (mW) | 1.72 | 1.28 | 2.14 |
| div_tspc highest input that divides (GHz) | 7.5 | 4.5 | 10.5 |
| cml2cmos highest input (GHz), duty cycle | 5.5, 0.51 | 4.5, 0.51 to 0.52 | 5.5, 0.51 |
| feedback chain count, oscillator to fb delay (ps) | 32, 659 | 32, 870 | 32, 517 |
| outmux shortest high / low pulse while switching (ps) | 201.6 / 196.4 | 188.1 / 195.6 | 200.7 / 198.9 |

cml2cmos does not toggle cleanly at ss and −40 °C with a 0.2 V peak input (outside CI, listed in signoff/pending).

## 5. Calibration path

cal_buf is a cascoded NMOS stage with an input capacitance of 7.4 fF at tt. peak_det is an AC-coupled source
follower into 48 fF with a bleed, cal_amp a two-stage amplifier with a gain of six referred to a copy of the
detector at rest, cal_dac an R-2R ladder of vdd/120 a step, and comparator a StrongARM latch with an SR latch. The
comparator output rises when the amplifier output passes the DAC threshold, which the calibration logic must take
as the flip. The table below gives the calchain bench's figures (10 GHz tone through 50 Ohm and 20 fF).

| Figure | tt | ss | ff |
|---|---|---|---|
| transfer, 40 to 80 mV tone (mV out per mV in) | 0.87 | 0.38 | 1.22 |
| flip between tone amplitudes (mV) | 48.7 / 60.2 | 37.6 / 62.5 | 55.3 / 63.9 |
| wrong decisions of six | 0 | 0 | 0 |
| DAC step, mean (mV) | 9.99 | 9.48 | 10.49 |
| comparator offset, eight mismatch samples at tt (mV) | −4.0 to +1.25 | not run | not run |

One DAC step is about 8 to 25 mV of second-harmonic amplitude at cm, so calibration needs a second harmonic of tens
of mV. The calibration bench with the oscillator, which would show it, is not built yet.
