# vco_core: the tail mirror's gate, a slow mode inside the settle check

The design review and the tool notes (section 5) put a slow mode of the oscillator group in the varactor's rf body
network: after a cold start at tt the carrier crept by about 1.1 MHz between 36 and 130 ns, while every read passed
the settle check. The decks below change one thing at a time and find the mode in the gate node of the tail mirror
(ib, ibv_a in the group), not in the varactor. The mirror is now 1:50 from an 80 uA bias output, and the mode has
gone.

## 1. Decks

Every deck was run by hand with the kit's start-up file, one thread, trap and 4 ps steps, from the circuits of
commit 37681e6 (base) or with the change of section 3 (fix).

- Varactor alone at tt: both sides driven through 10 ohm by a 5 GHz sine of 0.43 V about vdd (the vco bench's
  settled swing), vtune 0.64 V, 200 ns from the operating point, rfmode 1 against rfmode 0. The capacitance and
  conductance per side are read from the fundamental of the drive current over 1 ns windows, and the PSP internal
  nodes of the rf devices (BD, BI, BP, BS, DI, SI, GP and the non-quasi-static nodes INT1 to INT9, which ngspice
  shows as n.xv.xv1n.nsg13_lv_pmos#BI and so on) are written out.
- Oscillator group at tt: the model bench's cold probe deck (group with bias, div_cml, both cml2cmos, both div_tspc,
  cal_buf and peak_det, boost clocked from the reference), band 39, vtune 0.64 V, 200 ns, rfmode 1 against
  rfmode 0 on the varactor, every circuit node saved. The PSP internal nodes named in a save command were not
  written by ngspice here, so in the group the varactor is judged by rfmode 0 against 1 alone.
- Oscillator group at ss and ff: the same deck at band 31, 100 ns, with all six bank_cd bits stepped to code 32
  at 50 ns (the binary carry the logic makes), base against fix, and the 200 ns deck at band 39 with the fix.

## 2. The slow node

The varactor alone has no slow mode. With rfmode 1 it reads 86.17 fF and 316.5 uS per side from 20 ns to the end of
the 200 ns run (86.02 fF at 2 ns). Its slowest internal node, INT1 of the 20 um section, moves from -0.4936 V at 2
ns to -0.5019 V at 20 ns and then stays within 0.02 mV. With rfmode 0 it reads 71.03 fF and 97.8 uS, so the rf
model's gate resistance and body network lower the varactor's Q per side at 5 GHz from 22.8 to 8.6. The varactor
keeps rfmode 1, since its rf parts are not the slow mode.

In the group, rfmode 0 creeps as much as rfmode 1, so the varactor's rf model is not the cause. The table below
gives the carrier of 4 ns reads ending at each time (group at tt, band 39, cold start).

| Read ending (ns) | rfmode 1, base (GHz) | rfmode 0, base (GHz) | rfmode 1, fix (GHz) |
|---|---|---|---|
| 36  | 4.964056 | 5.005840 | 4.965085 |
| 80  | 4.965298 | 5.007931 | 4.965084 |
| 130 | 4.965336 | 5.008014 | 4.965083 |
| 200 | 4.965346 | 5.008032 | 4.965110 |

The base read at 36 ns moves only 0.168 MHz between its halves, and yet it lies 1.29 MHz below the read at 200 ns.
Of all the analog nodes, only the tail mirror's gate moves after 40 ns. The cold start raises the tail node's
average by about 100 mV as the swing grows (0.256 V at the operating point, 0.359 V settled), which couples through
the gate-drain capacitance of the 2400 um tail device into the mirror's gate. That gate carries the whole gate of
the tail device and is held only by the 20 uA diode. It rose 14.0 mV above its settled 0.7104 V at 3 ns and relaxed
with a single time constant of 13 ns (8.8, 5.8, 3.6 and 1.4 mV at 9, 15, 21 and 33 ns). The tail current, the
differential peak (0.910 V at 24 ns against 0.862 V settled) and the carrier follow it, about 0.6 MHz for each mV.
The operating point puts the gate at 0.7105 V, within 0.1 mV of its settled level, so the mode is only a transient.
vboost, the bias block's nodes, the varactor's gates, sections and taps and the bank midpoints move by 1 mV or less
after 36 ns (means over 12.8 ns windows, whose scatter from the tank's ripple is about that size).

A relaxation much slower than the read passes the settle check with a large error. With a time constant of 13 ns,
the two halves of a 4 ns read differ by about 0.14 of what remains, so a read that passes at 1 MHz can still lie up
to 7 MHz from its settled value.

At ff the mode is the same and slower: the gate rose 14.1 mV above its settled 0.6647 V at 8 ns and relaxed with 16
ns (8.6, 5.2, 3.1 and 1.2 mV at 16, 24, 32 and 48 ns), and the carrier moved about 5 MHz for each mV. The read
ending at 50 ns (5.171395 GHz) lay 5.8 MHz below the fixed circuit's read at that time with 0.85 MHz between its
halves. At ss the tail node sits at 0.167 V and barely moves with the swing, so the cold start hardly disturbs the
gate and settles within 15 ns. After the six-bit carry the gate is kicked again. The table below gives the carrier
13, 29 and 50 ns after the carry (group at ss and ff, band 31 to 32).

| Corner | Deck | 13 ns (GHz) | 29 ns (GHz) | 50 ns (GHz) | 13 to 50 ns (MHz) |
|---|---|---|---|---|---|
| ss | base | 4.873696 | 4.874090 | 4.874224 | +0.53 |
| ss | fix  | 4.873882 | 4.873974 | 4.874122 | +0.24 |
| ff | base | 5.146279 | 5.147986 | 5.148714 | +2.44 |
| ff | fix  | 5.148362 | 5.148645 | 5.148703 | +0.34 |

What is left after the fix follows vboost. The carry's gate drivers draw vboost down by about 0.2 V (2.335 V to
2.151 V at ss, 2.425 V to 2.187 V at ff), and the clocked boost brings it back slowly (31 mV in 37 ns at ss, 115 mV
at ff). That is about 8 MHz/V at ss and 3 MHz/V at ff. The vco bench holds vboost with a source, so its band sweep
does not see this. Decks with the clocked boost that read soon after a carry can use the settle check's hold test
(section 5).

## 3. Fix

The gate's time constant is its capacitance over the diode's transconductance. The bias block's ib_vco output is now
eight units of its mirror (80 uA) instead of two, and the diode in vco_core is 48 um in four fingers, so the mirror
is 1:50 and the tail current is unchanged (vco_core bench at commit 1587650: 4.313 mA at tt, 3.575 mA at ss, 5.219
mA at ff, against 4.3, 3.6 and 5.2 mA before). At four times the current and width the diode's transconductance is
about four times larger, and the gate relaxes with 3.2 ns instead of 13 ns at tt (7.7 mV at 1 ns, 2.6 mV at 7 ns,
0.96 mV at 10 ns). The supply draws 60 uA more (bias bench, 159.97 uA at tt against 100.6 uA). The benches that feed
ib from a source (vco and vco_core) now source 80 uA. The bias bench loads ib_vco with the core's diode and gives
the output's change for vdd +-5 % against ib_vco itself (4.48 % at tt), since the old figure divided it by the mean
of four outputs that are no longer equal.

The 200 ns group run was repeated with the fix at ss and ff (band 39, vtune 0.64 V, cold start, vboost set by .ic to
the vco bench's boost level at the corner, 2.256 V and 2.484 V). The table below gives the carrier of 4 ns reads
ending at each time, with the tt runs of section 2 beside them. No base run of 200 ns was made at ss and ff.

| Read ending (ns) | tt base (GHz) | tt fix (GHz) | ss fix (GHz) | ff fix (GHz) |
|---|---|---|---|---|
| 36  | 4.964056 | 4.965085 | 4.781264 | 5.061524 |
| 80  | 4.965298 | 4.965084 | 4.781261 | 5.061565 |
| 130 | 4.965336 | 4.965083 | 4.781255 | 5.061593 |
| 200 | 4.965346 | 4.965110 | 4.781268 | 5.061595 |

From 36 to 200 ns the carrier moves 1.29 MHz at tt before the change, and 0.03, 0.01 and 0.07 MHz at tt, ss and ff
after it.

The vco bench holds every oscillator row at every corner. The table below gives its figures before the change (tt:
commit 37681e6; ss and ff: the sign-off run of 5d81373, whose circuits are the same) and after it (commit 1587650 at
every corner). The holds of the band sweep were not shortened, so the CPU time moves only within the spread between
runs. The largest drift of a read at ss did not fall with the change.

| Figure | tt before | tt after | ss before | ss after | ff before | ff after |
|---|---|---|---|---|---|---|
| f_low_ghz | 4.6751 | 4.6751 | 4.4914 | 4.4913 | 4.7594 | 4.7594 |
| f_high_ghz | 5.5587 | 5.5584 | 5.3698 | 5.3698 | 5.6005 | 5.6002 |
| overlap | 0.500 | 0.496 | 0.517 | 0.516 | 0.639 | 0.633 |
| hv_peak_v | 2.839 | 2.839 | 2.703 | 2.703 | 2.942 | 2.941 |
| slope_spread | 1.275 | 1.273 | 1.233 | 1.229 | 1.168 | 1.160 |
| settle_drift_mhz | 0.094 | 0.078 | 0.539 | 0.583 | 0.303 | 0.268 |
| cpu_s | 765.0 | 737.3 | 676.0 | 631.5 | 758.7 | 700.0 |

## 4. Benches of the oscillator group

The model and pfd_cp benches seed each tuning-curve deck from its neighbour at another vtune, so each starts at the
neighbour's swing. With the 1:200 mirror that swing settled with the mirror's slow time constant, and short decks
passed the settle check far from their settled frequency. The model bench's first curve deck at ff (band 43, vtune
0.3 V, sign-off run of 5d81373) read 4.969971 GHz with 0.499 MHz between its halves. The same deck run by hand to 40
ns reads 4.972270 GHz at 15 ns and 4.975120 GHz at 40 ns, still moving 0.15 MHz between halves. With the fast mirror
the first 6.5 ns deck fails the check (1.469 MHz), and its continuation reads 4.976111 GHz, settled (-0.317 MHz).
Every curve point at ff moved up by 5.7 to 6.1 MHz, while the long-settled cold probe at code 32 moved by -0.85 MHz.
The inputs that the loop takes from the curve moved with it, most at ff. The table below gives them before (sign-off
run of 5d81373) and after (commit c67f221, whose circuits differ from 1587650 only in comments), with the
continuation decks that the bench needed. The sign-off run ran every bench at once, so its CPU times are not a close
match for single runs.

| Bench | Corner | vtune_lock_v | kvco_lock_mhz_per_v | Continuations | cpu_s |
|---|---|---|---|---|---|
| model | tt | 0.6561 to 0.6313 | 107.9 to 108.2 | 0 to 0 | 290.6 to 228.6 |
| model | ss | 0.5924 to 0.5988 | 104.3 to 104.3 | 0 to 0 | 263.8 to 208.2 |
| model | ff | 0.6046 to 0.5497 | 110.6 to 100.4 | 1 to 6 | 296.2 to 321.1 |
| pfd_cp | tt | 0.5906 to 0.5752 | 103.3 to 101.8 | 1 to 0 | 143.0 to 105.0 |
| pfd_cp | ss | 0.6120 to 0.6192 | 106.0 to 107.9 | 0 to 0 | 112.9 to 93.7 |
| pfd_cp | ff | 0.6471 to 0.5974 | 124.6 to 103.7 | 4 to 1 | 184.2 to 132.4 |

At ff the model's closed-loop bandwidth at the lock point fell from 4.649 to 4.184 MHz with the lower slope. The
model bench's rows (bandwidth, peaking, lock time and jitter) and the pfd_cp bench's rows (static phase error and
reference spur) are met at every corner after the change.

The loop bench at tt (commit 1587650) needed two start decks instead of three, and they moved 0.277 and 0.135 MHz
between the halves of their reads (0.549, 0.228 and 0.238 MHz in the sign-off run of 5d81373). Its base run drifts
by -19.09 ps against -26.05 ps. At ss (commit c67f221) the base run drifts by -3.97 ps against -0.09 ps, inside the
row, with two start decks as before (0.094 and 0.002 MHz), a correction of 47.0 % and the model's agreement at 11.70
% (11.81 % before). At ff (commit c67f221) the base run drifts by -21.31 ps against -48.07 ps, but the start decks
still move 0.66 to 0.83 MHz over each read, and the secant took five decks against three, starting from the model's
new lock point. Cycle means over five carrier cycles of the last start deck at ff show what moves there. The seed
leaves the varactor's gates 22 mV below vtune, the midpoints of the on bits of bank_cd 14 to 16 mV below vss and the
divider's bias node (ib_cml) 7 mV below its settled level, and all three relax within about 2 ns. The swing then
settles more slowly (differential peak 1.0739 V to 1.0634 V over 7 ns), and the carrier rises 4.99423, 4.99589,
4.99705 and 4.99802 GHz over successive nanoseconds, a time constant of about 4.5 ns. The mirror's gate follows the
tail node and moves by 0.9 mV. So the slow mirror was part of the drift of the base runs, and at ff the start decks'
seeds of the tank's followers are what is left. The loop_base_drift row stays missed at tt and ff and met at ss.

## 5. Settle check

The settled read keeps its test on the two halves of the read. It now also takes a hold: the read must then lie
within a tolerance (the halves' tolerance by default) of a read of the same span that ends the hold earlier. A mode
much slower than the read fails this test. The base group at tt, read at 36 ns with a hold of 8 ns and a tolerance
of 0.2 MHz, fails by 1.208 MHz (0.168 MHz between its halves), and the fix passes it. The earlier read must lie
wholly inside a held state, so the hold is an option of the call and not a default.
