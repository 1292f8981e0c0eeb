# hullclock control logic

## 1. Design

The control logic (rtl/hullclock_ctrl.sv) starts the PLL from cold, finds the band, calibrates the common-mode
resonance, closes the loop and watches the lock. In lock it follows the carrier's drift with temperature by
stepping bank_cd, and after any loss of lock it searches the band again. It is synthesisable SystemVerilog clocked by the logic clock, the
156.25 MHz reference divided by two (78.125 MHz), so it runs before the oscillator starts. A second clock domain
runs on the count clock, the carrier divided by 64 from the feedback divider (78.125 MHz at 5.0 GHz). It holds a
12-bit Gray-coded counter, read through a two-flop synchroniser, and the watchdog of the logic clock.

Every output is a flip-flop, and every flip-flop has an asynchronous reset, so no output is unknown after reset.
The reset is asserted asynchronously and released through a two-flop synchroniser in each clock domain. Registers
therefore accept writes from the third logic-clock cycle after rst_n rises.

yosys synthesises the module (read_verilog -sv, then synth) into 321 flip-flops and no latch (hand run on commit
a593e7b). The read through read_slang was not repeated after the tracking was added.

## 2. Ports

The table below lists the ports of hullclock_ctrl.

| Port | Direction | Width | Description |
|---|---|---|---|
| clk | input | 1 | logic clock, 78.125 MHz from the reference |
| rst_n | input | 1 | asynchronous reset, active low |
| count_clk | input | 1 | count clock, carrier / 64 |
| lk | input | 1 | late pulse at the reference-timed sampler of the pfd |
| lkfb | input | 1 | late pulse at the feedback-timed sampler of the pfd |
| cmp | input | 1 | comparator decision, high when the amplifier output is above the DAC threshold |
| tune_high | input | 1 | window monitor, high while vtune is above 0.68 vdd |
| tune_low | input | 1 | window monitor, high while vtune is below 0.32 vdd |
| reg_addr | input | 3 | register address |
| reg_write | input | 1 | write strobe, sampled on the rising edge of clk |
| reg_wdata | input | 32 | write data |
| reg_rdata | output | 32 | read data of the address presented one cycle earlier |
| en | output | 1 | bias, boost and pump enable |
| hold | output | 1 | pump off and vtune preset to vdd/2 |
| cal_en | output | 1 | calibration path enable (buffer, peak detector, amplifier, DAC, comparator) |
| bcd | output | 6 | band code of bank_cd |
| bcc | output | 4 | calibration code of bank_cc |
| bct | output | 3 | trim code of bank_ct |
| icp | output | 4 | pump current code |
| code | output | 6 | DAC threshold code |
| sel | output | 1 | output divider select of outmux (0 gives 2.5 GHz, 1 gives 1.25 GHz) |
| lock | output | 1 | lock flag |
| track_en | output | 1 | window monitor enable, high only in the locked state |

## 3. Start-up sequence

After reset the logic raises en with hold high, so bias and boost start while the pump is off and vtune is
preset to vdd/2. The cp bench takes 4.3 us at tt for the preset to reach 99 %, so the wait is 512 cycles (6.55 us).

The band search is binary over bCD[5:0], from the top bit down. Each trial code is applied, left to settle for 32
cycles, and the count clock is counted over 512 cycles, so 512 counts is 5.0 GHz and one count is 9.8 MHz. The
carrier falls as the code rises, so a trial bit is kept when the count is 512 or more. The search ends with the
highest code whose carrier reaches 5.0 GHz at the preset vtune. Codes below 8 are never applied: when bits 5 to 3
all come out clear, the search ends at code 8.

The trim code bCT is then taken from the trim table at bCD[5:3] of the band found. Each bCT step adds common-mode
capacitance that lowers the carrier by about 3.8 band codes, so bCD is lowered by bCT times the parameter
CT_STEP_X16 (61 sixteenths of a code), rounded, and never below 8. The calibration path is turned on here, so it
has settled when the sweep starts. One window of 1024 cycles (4.9 MHz a count) then corrects the whole remaining
error before calibration, by the rule of section 4. The pump code is taken from the pump table at entry
(bCD − 8) / 7 of the band that results, so the eight entries share the codes 8 to 63.

The calibration sweep is described in section 5. After it, a second 1024-cycle window moves bCD by the same rule
with the calibration path off. hold is then released, and lock detect starts after 160 cycles (2.05 us) of loop
settling.

The table below gives each step's length. The names in capitals are the localparams of the RTL, which the model
reads to time the cold start.

| Step | Constant | Logic cycles | Time (us) |
|---|---|---|---|
| bias, boost and vtune preset | BIAS_WAIT | 512 | 6.55 |
| band search, six bits | SEARCH_SETTLE, SEARCH_COUNT | 6 × (32 + 512) | 41.8 |
| bank_ct preset and window before calibration | WINDOW_COUNT | 1058, plus one a code moved | 13.5 |
| calibration, per step | CAL_DWELL | 8 | 0.102 |
| calibration, confirming a flip | CAL_DWELL, CMP_SYNC | 2 + 8 + 2 | 0.154 |
| calibration, worst case (DAC 63 to 0, 8 pairs) | CAL_PAIRS | 4108 | 52.6 |
| window after calibration | WINDOW_COUNT | 1057, plus one a code moved | 13.5 |
| loop settling | CLOSE_WAIT | 160 | 2.05 |
| lock detect, first window | LOCK_COUNT, LOCK_CLEAN | 512 | 6.55 |

The worst cold start of the logic is therefore 10673 cycles (136.6 us) when the loop locks in its first window,
against the specification's 150 us. This is longer than the plan's budget of 122 us, because the plan has neither
the window before calibration (13.5 us) nor a bias wait that covers the vtune preset. The bench's tt case locks
in 92.93 us with the default DAC start code of 48 (logic bench of commit 091d2f7).

## 4. Count windows

A window error is the count less its nominal value (1024), kept in sixteenths of a count. bCD moves by one code a
cycle, up while the error is more than half a code high and down while it is more than half a code low, and the
error is reduced by one code's worth at each move. One code is the parameter CODE_COUNTS_X16 (60 sixteenths, 3.75
counts or 18.3 MHz), between the band steps of about 15 MHz at ss and 22 MHz at ff. bCD never leaves 8 to 63.

A count reads the true error rounded up or down, so bCD moves for every error above 2 counts (9.8 MHz, half a code
at 19.5 MHz a code) and never for an error within 1 count (4.9 MHz). Between one and two counts it can do either.

A move across bank_cd's major carry, between codes 31 and 32, takes the parameter CARRY_COUNTS_X16 (98 sixteenths,
6.1 counts or 29.9 MHz) in place of one code, for its threshold (half of it) as well as for the error it removes.
The model bench reads the carry as 32.06, 28.25 and 27.92 MHz at tt, ss and ff (model bench of commits b44f7ba,
c394dfa and 429f2f0), so the value lies between the corners. With one code's size there, a carrier 6 MHz low at
code 32 could move to code 31 and end 26 MHz high.

## 5. Calibration

The sweep starts from the band code left by the window (pair 0) with bCC at 0 and the DAC at its start code. Pair
i lowers bCD by i and raises bCC by 2i. There are eight pairs, or fewer when the band is low, because bCD never
goes below 8 (a band below 15 gives bCD − 7 pairs). Each step dwells 8 logic cycles (16 reference cycles, 102 ns).

The comparator output rises when the amplifier output passes the DAC threshold, so a high decision is a flip.
The comparator is taken into a synchroniser of CMP_SYNC (2) flip-flops on the last edge of each dwell, and the
decision on that sample is made CMP_SYNC cycles later. The codes move to the next pair at the dwell's end without
waiting for it, so the synchroniser costs no time in the sweep. The calibration path has the whole dwell less one
cycle (89.6 ns) to settle, because the comparator's output at the last edge is its decision of the edge before.
The calchain bench prints the margin left after the chain's settling as settle_margin_ns.

A high decision sends the codes back to the pair that flipped for a second dwell, which is decided the same way.
A second high decision freezes the codes and cal_en falls. A low one is taken as a glitch, and the sweep goes on
from the pair after. After a sweep with no flip the DAC code is lowered by one and the sweep restarts from pair 0.
When the sweep at DAC code 0 has no flip either, the failure flag is set, pair 0 is kept, cal_en falls and the
sequence goes on to the window after calibration.

A high glitch at one sample can therefore never freeze a pair. A low glitch at the true flip's sample lets the
sweep pass that pair, and the sweep then flips on a later pair at the same DAC code or on any pair one code lower.
Every pair was below the previous code's threshold, so the pair chosen then still lies within one DAC step of the
largest second harmonic, which is the sweep's own resolution.

The hold bit stops the comparator's synchroniser along with the sequence, so a sample in flight is decided on
release against the pair it was taken on.

## 6. Lock detect and loss of lock

lk and lkfb are updated three delay cells (sg13g2_dlygate4sd3_1) after each reference or feedback edge, well
inside a reference period at every corner. Both edges of the logic clock follow a reference edge, so
they are sampled on both edges, and every reference cycle is seen. A late pulse is either of them high.

Lock is declared at the end of a 512-cycle count window when the count is within ±1 of 512 and no late pulse came
in the last 128 logic cycles (256 reference cycles). Windows follow one another without a gap. Once locked, the
rules below clear lock and set the loss-of-lock flag.

| Rule | Action |
|---|---|
| a late pulse at lk or lkfb | loss of lock in the next cycle |
| a window count more than 2 off 512, a count of zero included | loss of lock at the end of the window |
| no logic-clock edge for 8 count-clock cycles | lock cleared asynchronously by the watchdog, loss of lock flagged when the logic clock runs again |

After any loss of lock the logic raises hold, which presets vtune to vdd/2, waits BIAS_WAIT cycles and runs the
band search again. bCT, bCC, the DAC code and the pump code are kept from the cold start, so the search finds the
band with the calibration pair's bCC in place and goes straight to the window after calibration, then closes the
loop. A relock takes 70.5 us in the bench at every set. The relock runs through the hold bit, so the bit never keeps
the loop open after a loss of lock. The loss-of-lock flag is sticky and is cleared only by
writing a one to its bit of the status register. A change of the output divider (sel) does not touch the loop, so
it causes no loss of lock.

When the first band search ends at code 8 or 63 and a lock-detect window then ends without lock, the out-of-range
flag is set. The carrier is then beyond the reach of the band codes at the preset vtune, and the logic goes on
trying to lock on that band. The flag is sticky like the loss-of-lock flag.

## 7. Band tracking

The carrier moves by about −0.9 to −1.2 MHz/K against a pump window of about 60 MHz, so the band found at
start-up holds for only a few tens of kelvin. While locked, the logic therefore watches vtune through a clocked
window monitor (another block, enabled by track_en) and steps bank_cd by one code when vtune leaves the monitor's
inner window. The table below gives the design values.

| Item | Value | Reason |
|---|---|---|
| inner window | 0.32 to 0.68 vdd | one band step (0.12 to 0.18 V of vtune at the three sets) lands well inside it, which gives the hysteresis |
| samples in a row before a step | 4 (TRACK_COUNT) | a single sample off the reference ripple or a monitor glitch does not step |
| hold-off after a step | 192 cycles, 2.46 us (TRACK_HOLDOFF) | the loop (3.3 to 4.2 MHz bandwidth) settles before the monitor is believed again |
| hold-off at lock | 192 cycles | the monitor starts and its synchronisers fill |
| tune_high held | bCD down by one | higher carrier, so vtune falls |
| tune_low held | bCD up by one | lower carrier, so vtune rises |
| bCD at 8 with tune_high, or 63 with tune_low | no step, out-of-range flag set | no code is left in that direction |
| hold bit set | steps go on | a held band ends in a loss of lock and a relock, which moves bCD as well |
| lk and lkfb after a step | ignored for the hold-off | the step's own transient is not a loss of lock |

Both monitor inputs pass two-flop synchronisers. Only bank_cd moves, because one bank_ct unit moves the carrier
about 60 MHz and its step would pass the lock samplers. bCC, bCT, the DAC code and the pump code stay. The pump
code stays although a step can cross into another table entry, because the table stands for the process corner
through the band found at start-up, while a tracking step follows temperature at the same process; a pump-code
change in lock would also move the loop gain by 10 % at once.

Tracking steps go on while the hold bit is set. At ss, vtune at the upper trip point lies 57 mV from the pump
window's end, about 6 K of drift, so a band held in lock is lost soon after vtune passes the trip point. The relock that follows moves
bCD anyway, with the loop open for 70 us and the loss-of-lock flag set. A step keeps the loop closed and moves bCD
alone, while the codes that the hold bit freezes for software (bCC, bCT, the DAC code and the pump code) stay.

The model bench gives the peak phase error after one bank_cd step and after the carry from 32 to 31 as the worst
over the least, lock and greatest Kvco of the window. The table below lists its figures (model bench of commits
b44f7ba, c394dfa and 429f2f0 at tt, ss and ff).

| Figure | tt | ss | ff |
|---|---|---|---|
| step_phase_error_ps | 251.6 | 300.0 | 200.4 |
| carry_phase_error_ps | 581.5 | 479.1 | 459.4 |

The rows hold a step's excursion to 489 ps. The pfd bench reads the offset that the lock samplers flag on a grid of
300, 500 and 900 ps (blocks datasheet, section 3), and 489 ps lies below it at ss and tt and inside its bracket at ff, where the
delay cells are fastest. Up to 50 ps of static phase error adds to a step's excursion, so the carry, 1.55 to 2.20
band steps wide, can clear lock and cost a 70 us relock through the logic's own step. The phase detector is
linear far beyond that, because a reference period is 6.4 ns, so a commanded step is not a loss of lock. The
count window moves by far less than a count through a step.

Timing exception. After every tracking step that moves bCD, lk and lkfb are ignored for the step's hold-off (191
cycles from the step, 2.44 us). The count-window rule and the watchdog stay active, and lock detection is whole
again at the end of the hold-off, by which time the step's response has settled (the model bench checks that it
settles within 2 % of its move inside TRACK_HOLDOFF). A step refused at either end of the band codes blanks
nothing, nor does the hold-off at lock. A real loss inside a hold-off is caught by the count window when one ends
in it, and otherwise by the samplers at the hold-off's end. Hold-offs cannot follow one another without a gap,
because the next step needs TRACK_COUNT samples in a row after the hold-off, and the samplers count in that gap.

Note that a cold start at another temperature finds another band and can therefore take another pump code than
the same part at 27 °C (at tt, 10 for a start at 125 °C against 9). The table is indexed by the band found, and
nothing in the logic separates process from temperature.

## 8. Watchdog

The logic clock toggles a beat flip-flop on every rising edge. In the count-clock domain the beat passes a
two-flop synchroniser, and a counter counts the count-clock cycles in which it stood still. Its top bit, set at 8,
clears the lock flip-flop asynchronously, because a stopped reference also stops the clock that would clear it.
Counting from the last logic-clock edge, lock falls after 10 count-clock cycles (128 ns in the bench). The clear
is released a few count-clock cycles after the logic clock runs again, when the sequencer has already left the
locked state, so the lock flip-flop's input is low at the release.

## 9. Registers

The registers are written and read through a synchronous port in the logic-clock domain. The table below lists
them.

| Address | Name | Bits | Access | Reset | Content |
|---|---|---|---|---|---|
| 0 | control | [0] sel, [1] hold | read, write | 0 | output divider (0 divides by 2, 1 by 4), hold bit |
| 1 | pump table | [31:0] | read, write | 0x7789_9ABC | pump code for band codes 8 + 7k to 14 + 7k in bits [4k+3:4k], 12 at entry 0 falling to 7 at entry 7 (section 2 of the model's datasheet) |
| 2 | trim table | [23:0] | read, write | 0x249249 | bCT for bCD[5:3] = k in bits [3k+2:3k], 1 in every entry |
| 3 | DAC start | [5:0] | read, write | 48 | DAC code of the first sweep |
| 4 | status | [30:0] | read, write one to clear bits 1 and 30 | 0 | lock, flags, state and codes |
| 5 | count | [11:0] | read | 0 | count of the last window |

The tables and the DAC start code are read when the sequence reaches them, so a write after that point acts from
the next reset on. The hold bit freezes every code and stops the cold start up to loop closing. A count window that
is held starts again on release, so no count is taken across a hold. Lock detect, band tracking and a relock after
a loss of lock run on while the bit is set, so in lock only bCD can move under it. A write to the status register clears the loss-of-lock flag where bit 1 of the data
is one and the out-of-range flag where bit 30 is one. The table below gives the fields of the status register.

| Bits | Field |
|---|---|
| 0 | lock |
| 1 | loss of lock (sticky) |
| 2 | failure flag (DAC at code 0 with no flip) |
| 6:3 | sequencer state (0 off, 1 bias and vtune preset, 2 and 3 band search, 4 preset, 5 to 7 window, 8, 9 and 13 calibration, 10 loop closing, 11 lock detect, 12 locked) |
| 12:7 | bCD |
| 16:13 | bCC |
| 19:17 | bCT |
| 23:20 | pump code |
| 29:24 | DAC code |
| 30 | out-of-range flag (sticky) |

## 10. Testbench

The bench (tb/hullclock_tb.sv) closes the logic's loops around a plant (tb/hullclock_plant.sv). The plant's
carrier follows bCD, bCC, bCT and vtune, linear in the codes around the band code of its inputs and along the
varactor curve, which is held flat beyond its ends. vtune settles to vdd/2 with the cp bench's preset time under
hold, and once hold is released it follows a charge-pump loop built from the detector and pump gain (kpd_a), R1,
C1 and C2 of the inputs, updated at every reference edge. When the carrier cannot be reached, vtune rails and the phase error slips,
and lk or lkfb are high whenever the feedback edge lags or leads by more than 489 ps, at every set. The transistor
samplers flag a larger offset at ss and tt, and at ff one whose bracket on the pfd bench's grid holds 489 ps
(blocks datasheet, section 3). The count clock is the carrier
divided by 64. The amplifier output follows the second harmonic of the calibration pair with a 10 ns time constant
and is compared with the DAC threshold (10 mV a code) on every logic-clock edge.

The carrier also moves with the plant's temperature, linearly from the temperature of the loop inputs' curve
(temp_c) at a slope per set. The loop inputs do not hold the slope yet (key temp_slope_hz_per_k), so model/plant.py
takes −0.86, −1.11 and −1.15 MHz/K at ss, tt and ff from the design review's decks at band 39 and vtune 0.64 V
(hullclock design review, third round, DR-23) and writes that source beside the value. The plant's window monitor
compares vtune with 0.32 and 0.68 vdd on every rising logic-clock edge while track_en is high.

The plant's bank_cd steps are one band step each, except the step between codes 31 and 32, which is the carry
measured by the model bench at each set: 32.058, 28.250 and 27.915 MHz at tt, ss and ff (model bench of commits
b44f7ba, c394dfa and 429f2f0), or 2.26, 1.54 and 2.07 of the plant's band steps. The ramps of the tt and ff sets
cross the carry both ways. At ss the ramps' bands stay at 22 to 30 with the calibration pair 2, so the carry_ss
case puts the carrier three band steps high to move them across it. The bench splits the phase error in lock into
the hold-off after a step across the carry and the rest.

The plant's parameters are generated per corner (tb/plant_tt.svh, plant_ss.svh, plant_ff.svh) by model/plant.py
from a loop_inputs.json. The inputs in tests/cases/ are those written by the model bench at tt, ss and ff on the
circuits of commit b9eb8a8 (band codes 36, 24 and 43 with 14.2, 18.3 and 13.5 MHz a code), and each value names its
source; a value that the inputs do not hold, such as ct_step_codes, takes the
generator's default and says so. The second harmonic at cm over the pairs is not measured by any
bench yet, so its profile is an assumption, stated in the generator. It is a parabola peaking at 385 mV at pair 4
(tt), 2 (ss) or 5 (ff) and falling 4 mV at one pair away, with a 2 mV comparator offset.

The bench counts failed checks and prints their number and whether the failure flag was raised in the case where
calibration cannot succeed. The table below lists its cases.

| Case | Set | What is checked |
|---|---|---|
| cold_tt, cold_ss, cold_ff | tt, ss, ff | lock within 150 us, vtune preset within 1 % at the band search, bCT from the table, the pair and DAC code of the plan's sweep on the plant's profile, the sweep's lowest bCD (fewer pairs at ss), carrier within half a code after the window, vtune inside the pump's window, pump code, lock held for three windows |
| calibration_fail | tt | flat second harmonic and DAC start 63: failure flag set, pair 0 kept, DAC at 0, lock within 150 us |
| watchdog | tt | logic clock stopped after lock: lock held at 95 ns, cleared by 160 ns, loss of lock flagged, lock again after a new band search with the calibration codes kept |
| slip_lag, slip_lead | tt | window monitor held off to stop tracking, carrier 3 MHz beyond the varactor's end: loss of lock from lk (lagging) or lkfb (leading) |
| window_move | tt | carrier three band steps low from reset, clear of the carry, and 2.9 counts high after calibration: bCD one code up |
| window_keep | tt | the same start, carrier 1 count low after calibration: bCD kept |
| window_edge | tt | the same start, carrier 1.5 counts low after calibration: bCD kept or one code down, carrier within half a code and a count |
| output_divider | tt | sel follows the control register both ways, lock held |
| reset_midway | tt | reset in the calibration sweep: outputs at their reset values, then the same codes as cold_tt |
| hold | tt | hold in a band-search window and in the sweep: codes and state frozen for 1000 cycles, same codes as cold_tt |
| count_off | tt | count clock off carrier / 64 in lock: lock held at 1.5 counts a window high, loss of lock with no late pulse at 3.5 |
| zero_count | tt | oscillator stopped after lock: loss of lock |
| glitch | tt | comparator forced high for one cycle at the end of pair 1's dwell at DAC code 48: one flip rejected by the second decision, then the plan's pair and DAC code |
| range_high, range_low | tt | carrier 500 MHz high or low: search and window end at bCD 63 or 8, no lock, out-of-range flag set, cleared by a write |
| ramp_up_tt, ramp_up_ss, ramp_up_ff | each | lock at −40 °C, ramp to 125 °C and back at 1 K/us: no loss of lock, no flag, bCC, bCT, pump and DAC codes kept, phase error below 489 ps outside the hold-off after a step across the carry, phase error below 489 ps at the end of every hold-off, vtune inside the pump's window |
| ramp_down_tt, ramp_down_ss, ramp_down_ff | each | the same from a lock at 125 °C, ramp to −40 °C and back |
| relock_tt, relock_ss, relock_ff | each | carrier jump of 4.5 band codes in lock: loss of lock, relock within 150 us by a new search, bCD 4 or 5 codes up, bCC, bCT, pump and DAC codes kept, loss-of-lock flag still set, cleared by a write, lock held after |
| carry_ss | ss | carrier three band steps high, lock at −40 °C, ramp to 60 °C and back: no loss of lock, a step across the carry, phase error below 489 ps at the end of every hold-off |
| hold_lock | ss | lock at 85 °C, hold bit set, ramp to 125 °C: lock held with bCD steps; then a carrier jump of 4.5 band codes with the bit still set: relock within 150 us, bCC, bCT, pump and DAC codes kept, lock held after the bit is cleared |
| step_jump | tt | lk forced high for two cycles 40 cycles into the hold-off after a tracking step: lock kept; a carrier jump of 4.5 band codes in the same hold-off: loss of lock flagged and a band search started within 20 us |

Every case also checks on each cycle that bCD stays at 8 or above, that bCC is an even code up to 14, that lock
is never high with hold or cal_en, and that track_en is high exactly in the locked state. At the end of the run it
checks that every set's cases stepped across the carry in lock at least once. A separate reset test (tb/hullclock_reset_tb.sv) asserts reset before any clock
edge with every other input unknown, releases it with the count clock stopped, then runs the count clock and reads
every address, and counts the output bits that were ever unknown in 3105 checks.

The ramp rate of 1 K/us is about a million times faster than any real temperature change. It was chosen to keep
the bench's CPU small (165 us a ramp) while a band step still comes only every 12 to 21 us, five to eight times
the hold-off, so the loop follows the ramp as it would a slow one. The whole run simulates 5.73 ms.

The bench `logic` of the sign-off configuration compiles both with Icarus (-g2012) and prints failures,
calfail_flagged and unknown_outputs, per plant set ramp_losses, track_steps, track_peak_ps, track_carry_peak_ps,
track_carry_steps, relock and relock_time_us, and the figures of the hold_lock and step_jump cases. `make logic` runs it. The bench simulates no process corner, so the sign-off
run takes it once, in the tt column. The table below gives its figures.

<!-- tables: figures logic failures calfail_flagged unknown_outputs lock_cold_tt_us lock_cold_ss_us lock_cold_ff_us lock_calibration_fail_us cpu_s -->
<!-- generated by scripts/tables.py from the sign-off run of commit 20b9cef made by .ci/run on a clean clone on 2026-12-23; do not edit -->

From the sign-off run.

| Figure | tt | ss | ff |
|---|---|---|---|
| failures | 0 | no run | no run |
| calfail_flagged | 1 | no run | no run |
| unknown_outputs | 0 | no run | no run |
| lock_cold_tt_us | 92.93 | no run | no run |
| lock_cold_ss_us | 92.73 | no run | no run |
| lock_cold_ff_us | 93.02 | no run | no run |
| lock_calibration_fail_us | 136.5 | no run | no run |
| cpu_s | 84.6 | no run | no run |

<!-- tables: end -->

The table below gives the figures of this design from `signoff sim signoff/hullclock.toml logic` on commit
a593e7b, a run outside the sign-off. The table above is from the sign-off run before band tracking and relock.

| Figure | tt set | ss set | ff set |
|---|---|---|---|
| failures (whole bench, 30 cases) | 0 | | |
| calfail_flagged | 1 | | |
| unknown_outputs | 0 | | |
| lock_cold_SET_us | 92.93 | 92.73 | 93.02 |
| ramp_losses | 0 | 0 | 0 |
| track_steps (both ramp cases) | 42 | 30 | 42 |
| track_peak_ps | 141 | 201 | 137 |
| track_carry_peak_ps | 311 | 307 | 278 |
| track_carry_steps | 4 | 2 | 4 |
| relock | 1 | 1 | 1 |
| relock_time_us | 70.46 | 70.46 | 70.46 |
| hold_ramp_locked, hold_ramp_steps | | 1, 1 | |
| hold_relock, hold_relock_time_us | | 1, 70.48 | |
| step_jump_caught, step_jump_loss_us | 1, 1.86 | | |
| lock_calibration_fail_us | 136.53 | | |
| cpu_s (whole bench) | 31.2 | | |

In the same run vtune stayed within 0.383 to 0.817 V at tt, 0.364 to 0.776 V at ss and 0.402 to 0.858 V at ff while
locked through the ramps, against pump windows of 0.30 to 0.90, 0.30 to 0.84 and 0.30 to 0.96 V. No sample in
the hold-off after a carry step passed 489 ps in the plant, because its carry peaks (278 to 311 ps) lie well below
the model bench's, which are the worst over the window's Kvco spread. The blanking was therefore exercised only by
the forced pulse of step_jump, and the ramps show only that it costs nothing. In step_jump the loss came 1.86 us
after the jump, inside the hold-off, from the count rule, because a count window ended there. Under the hold bit
the ss ramp took one step and kept lock.

Two hand runs of the bench in Icarus on copies of the RTL of commit 7642a7e show what the repairs change. With the
hold bit's old rule (no relock and no step under it), hold_lock fails five checks: lock is lost in the ramp with no
step taken, and no relock comes within 150 us of the later jump. With lk and lkfb never ignored, step_jump
fails its check on the forced pulse.

The planted fault tests/faults/sweep_no_restart.patch leaves the sweep at its last pair after the DAC steps down.
On a copy of the RTL and bench of commit 7642a7e with the patch, the bench prints failures = 12 (hand run of the
bench in Icarus): the cold cases and the glitch case choose pair 7 at a lower DAC code, the hold case locks late,
the range_high case raises no out-of-range flag within 150 us, and the carry_ss case never reaches the carry.
