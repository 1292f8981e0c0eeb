# hullclock control logic

## 1. Design

The control logic (rtl/hullclock_ctrl.sv) starts the PLL from cold, finds the band, calibrates the common-mode
resonance, closes the loop and watches the lock. It is synthesisable SystemVerilog clocked by the logic clock, the
156.25 MHz reference divided by two (78.125 MHz), so it runs before the oscillator starts. A second clock domain
runs on the count clock, the carrier divided by 64 from the feedback divider (78.125 MHz at 5.0 GHz). It holds a
12-bit Gray-coded counter, read through a two-flop synchroniser, and the watchdog of the logic clock.

Every output is a flip-flop, and every flip-flop has an asynchronous reset, so no output is unknown after reset.
The reset is asserted asynchronously and released through a two-flop synchroniser in each clock domain. Registers
therefore accept writes from the third logic-clock cycle after rst_n rises.

yosys synthesises the module (read_verilog -sv and read_slang alike, then synth) into 285 flip-flops and no latch.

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
error before calibration, by the rule of section 4. The pump code is taken from the pump table at bCD[5:3] of the
band that results.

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
| calibration, worst case (DAC 63 to 0, 8 pairs) | CAL_PAIRS | 4096 | 52.4 |
| window after calibration | WINDOW_COUNT | 1057, plus one a code moved | 13.5 |
| loop settling | CLOSE_WAIT | 160 | 2.05 |
| lock detect, first window | LOCK_COUNT, LOCK_CLEAN | 512 | 6.55 |

The worst cold start of the logic is therefore 10661 cycles (136.5 us) when the loop locks in its first window,
against the specification's 150 us. This is longer than the plan's budget of 122 us, because the plan has neither
the window before calibration (13.5 us) nor a bias wait that covers the vtune preset. The bench's tt case locks
in 92.8 us with the default DAC start code of 48.

## 4. Count windows

A window error is the count less its nominal value (1024), kept in sixteenths of a count. bCD moves by one code a
cycle, up while the error is more than half a code high and down while it is more than half a code low, and the
error is reduced by one code's worth at each move. One code is the parameter CODE_COUNTS_X16 (60 sixteenths, 3.75
counts or 18.3 MHz), between the band steps of about 15 MHz at ss and 22 MHz at ff. bCD never leaves 8 to 63.

A count reads the true error rounded up or down, so bCD moves for every error above 2 counts (9.8 MHz, half a code
at 19.5 MHz a code) and never for an error within 1 count (4.9 MHz). Between one and two counts it can do either.

## 5. Calibration

The sweep starts from the band code left by the window (pair 0) with bCC at 0 and the DAC at its start code. Pair
i lowers bCD by i and raises bCC by 2i. There are eight pairs, or fewer when the band is low, because bCD never
goes below 8 (a band below 15 gives bCD − 7 pairs). Each step dwells 8 logic cycles (16 reference cycles, 102 ns).

The comparator output rises when the amplifier output passes the DAC threshold. Its decision is synchronised by
two flip-flops and sampled on the last cycle of each dwell, and a high decision is the flip. On the flip the codes
are frozen and cal_en falls. After a sweep with no flip the DAC code is lowered by one and the sweep restarts from
pair 0. When the sweep at DAC code 0 has no flip either, the failure flag is set, pair 0 is kept, cal_en falls and
the sequence goes on to the window after calibration.

## 6. Lock detect and loss of lock

lk and lkfb are updated 1 ns after each reference edge. Both edges of the logic clock follow a reference edge, so
they are sampled on both edges, and every reference cycle is seen. A late pulse is either of them high.

Lock is declared at the end of a 512-cycle count window when the count is within ±1 of 512 and no late pulse came
in the last 128 logic cycles (256 reference cycles). Windows follow one another without a gap. Once locked, the
rules below clear lock, set the loss-of-lock flag and return to lock detect with the codes kept.

| Rule | Action |
|---|---|
| a late pulse at lk or lkfb | loss of lock in the next cycle |
| a window count more than 2 off 512, a count of zero included | loss of lock at the end of the window |
| no logic-clock edge for 8 count-clock cycles | lock cleared asynchronously by the watchdog, loss of lock flagged when the logic clock runs again |

The loss-of-lock flag stays set until lock is declared again. A change of the output divider (sel) does not touch
the loop, so it causes no loss of lock.

## 7. Watchdog

The logic clock toggles a beat flip-flop on every rising edge. In the count-clock domain the beat passes a
two-flop synchroniser, and a counter counts the count-clock cycles in which it stood still. Its top bit, set at 8,
clears the lock flip-flop asynchronously, because a stopped reference also stops the clock that would clear it.
Counting from the last logic-clock edge, lock falls after 10 count-clock cycles (128 ns in the bench). The clear
is released a few count-clock cycles after the logic clock runs again, when the sequencer has already left the
locked state, so the lock flip-flop's input is low at the release.

## 8. Registers

The registers are written and read through a synchronous port in the logic-clock domain. The table below lists
them.

| Address | Name | Bits | Access | Reset | Content |
|---|---|---|---|---|---|
| 0 | control | [0] sel, [1] hold | read, write | 0 | output divider (0 divides by 2, 1 by 4), hold bit |
| 1 | pump table | [31:0] | read, write | 0x7789_ABCC | pump code for bCD[5:3] = k in bits [4k+3:4k], 12 at entry 0 falling to 7 at entry 7 (section 2 of the model's datasheet) |
| 2 | trim table | [23:0] | read, write | 0x249249 | bCT for bCD[5:3] = k in bits [3k+2:3k], 1 in every entry |
| 3 | DAC start | [5:0] | read, write | 48 | DAC code of the first sweep |
| 4 | status | [29:0] | read | | lock, loss of lock, failure flag, state and codes |
| 5 | count | [11:0] | read | 0 | count of the last window |

The tables and the DAC start code are read when the sequence reaches them, so a write after that point acts from
the next reset on. The hold bit freezes every code and stops the sequence up to loop closing. A count window that
is held starts again on release, so no count is taken across a hold. In lock detect the hold bit has no effect,
because the codes no longer move there. The table below gives the fields of the status register.

| Bits | Field |
|---|---|
| 0 | lock |
| 1 | loss of lock |
| 2 | failure flag (DAC at code 0 with no flip) |
| 6:3 | sequencer state (0 off, 1 bias, 2 and 3 band search, 4 preset, 5 to 7 window, 8 and 9 calibration, 10 loop closing, 11 lock detect, 12 locked) |
| 12:7 | bCD |
| 16:13 | bCC |
| 19:17 | bCT |
| 23:20 | pump code |
| 29:24 | DAC code |

## 9. Testbench

The bench (tb/hullclock_tb.sv) closes the logic's loops around a plant (tb/hullclock_plant.sv). The plant's
carrier follows bCD, bCC, bCT and vtune, linear in the codes around the band code of its inputs and along the
varactor curve, which is held flat beyond its ends. vtune settles to vdd/2 with the cp bench's preset time under
hold, and once hold is released it follows a charge-pump loop built from the detector and pump gain (kpd_a), R1,
C1 and C2 of the inputs, updated at every reference edge. When the carrier cannot be reached, vtune rails and the phase error slips,
and lk or lkfb are high whenever the feedback edge lags or leads by more than 1 ns. The count clock is the carrier
divided by 64. The amplifier output follows the second harmonic of the calibration pair with a 10 ns time constant
and is compared with the DAC threshold (10 mV a code) on every logic-clock edge.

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
| watchdog | tt | logic clock stopped after lock: lock held at 95 ns, cleared by 160 ns, loss of lock flagged, lock again |
| slip_lag, slip_lead | tt | carrier 3 MHz beyond the varactor's end: loss of lock from lk (lagging) or lkfb (leading) |
| window_move | tt | carrier 2.9 counts high after calibration: bCD one code up |
| window_keep | tt | carrier 1 count low after calibration: bCD kept |
| window_edge | tt | carrier 1.5 counts low after calibration: bCD kept or one code down, carrier within half a code and a count |
| output_divider | tt | sel follows the control register both ways, lock held |
| reset_midway | tt | reset in the calibration sweep: outputs at their reset values, then the same codes as cold_tt |
| hold | tt | hold in a band-search window and in the sweep: codes and state frozen for 1000 cycles, same codes as cold_tt |
| count_off | tt | count clock off carrier / 64 in lock: lock held at 1.5 counts a window high, loss of lock with no late pulse at 3.5 |
| zero_count | tt | oscillator stopped after lock: loss of lock |

Every case also checks on each cycle that bCD stays at 8 or above, that bCC is an even code up to 14 and that lock
is never high with hold or cal_en. A separate reset test (tb/hullclock_reset_tb.sv) asserts reset before any clock
edge with every other input unknown, releases it with the count clock stopped, then runs the count clock and reads
every address, and counts the output bits that were ever unknown in 3105 checks.

The bench `logic` of the sign-off configuration compiles both with Icarus (-g2012) and prints failures,
calfail_flagged and unknown_outputs. `make logic` runs it. The bench simulates no process corner, so the sign-off
run takes it once, in the tt column. The table below gives its figures.

<!-- tables: figures logic failures calfail_flagged unknown_outputs lock_cold_tt_us lock_cold_ss_us lock_cold_ff_us lock_calibration_fail_us cpu_s -->
<!-- generated by scripts/tables.py from the sign-off run of commit 367ab71 made by .ci/run on a clean clone on 2026-12-22; do not edit -->

From the sign-off run.

| Figure | tt | ss | ff |
|---|---|---|---|
| failures | 0 | no run | no run |
| calfail_flagged | 1 | no run | no run |
| unknown_outputs | 0 | no run | no run |
| lock_cold_tt_us | 92.78 | no run | no run |
| lock_cold_ss_us | 92.58 | no run | no run |
| lock_cold_ff_us | 92.87 | no run | no run |
| lock_calibration_fail_us | 136.5 | no run | no run |
| cpu_s | 8 | no run | no run |

<!-- tables: end -->

The planted fault tests/faults/sweep_no_restart.patch leaves the sweep at its last pair after the DAC steps down.
On a copy of the project the bench then prints failures = 13: the cold cases choose the last pair at a lower DAC
code, and at ss the band ends at code 8 with vtune at the rail and no lock.
