# vtune_mon: the monitor's load on vtune

The first monitor fed each comparator from vtune through its own two sections (100 kOhm with 0.5 pF, then
100 kOhm with 0.75 pF). Near the loop's bandwidth both branches together draw as much from vtune as a good part
of C2. An AC deck of the block alone at vtune 0.6 V, track_en high and lclk held low (the bench's load deck, run
by hand on the netlist of commit a7d0791 at tt) reads the admittance below.

| Frequency | 1 MHz | 3.5 MHz | 10 MHz |
|---|---|---|---|
| admittance (uS) | 11.1 | 15.4 | 18.9 |
| of it conductance (uS) | 8.0 | 14.0 | 18.0 |

The filter with its other loads draws about 103 uS at 3.5 MHz at tt, so the monitor added about 15 % to it, and
the model's fit of R1, C1 and C2 did not see it. With the monitor in the IP the loop bench at tt (signoff sim on
commit cc09ceb) read a ten-cycle correction of 38.5 % and a step error against the model of 8.82 %, against 41.9 %
and 5.38 % in the sign-off run of commit 367ab71.

## Fix

vtune now reaches both comparators through one shared rppd section of 700 kOhm into 0.2 pF, followed by each
comparator's own 100 kOhm into 0.75 pF, which keeps the kick balance of the preamplifier's inputs as it was. Above
about 100 kHz the monitor is then close to a 1.4 uS conductance. The rest of its admittance comes from the
rppd's own capacitance to the substrate, which sets the rise towards 10 MHz, and which a longer resistor of the
same 0.5 um width raises. A first cut with 800 kOhm (four rppd of 200 kOhm) read 1.83 uS at 3.5 MHz at tt, hardly
less than with 700 kOhm, while its input delay reached 1.93 us at ss, too close to the 2 us that the logic's
2.46 us hold-off allows. The delay is read as the phase delay from vtune to the comparator input at 10 kHz.

The bench's ramp had to change with it. The input now lags a 0.5 mV a cycle ramp by 50 to 70 mV, so the ramp
steps by its rate times the measured delay at each turn and the filtered input ramps from the start, which keeps
the deck at its former length (about 76 CPU-s a corner).

The table below gives the vtune_mon bench's figures of commit e56f812 (signoff sim, one run a corner).

| Corner | Load at 1 MHz (uS) | Load at 3.5 MHz (uS) | Load at 10 MHz (uS) | Input delay (us) | Low error (mV) | High error (mV) | Hysteresis, worse (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.495 | 1.866 | 3.254 | 1.381 | −0.30 | 0.41 | 0.83 |
| ss | 1.339 | 1.738 | 3.109 | 1.690 | −0.52 | 0.47 | 0.18 |
| ff | 1.669 | 2.016 | 3.403 | 1.125 | −0.30 | 0.11 | 0.93 |

The hysteresis is read at the bench's 0.5 mV resolution. The ripple on vtune with lf alone now reads 0.02 to
0.11 uV, near what the deck's tolerances resolve.

## Model and loop

The model bench at tt (signoff sim on commit fdbe702) fits R1, C1 and C2 with the monitor enabled among the loads
at vtune. Its share at 1 MHz is 0.072 pF (c_monitor_pf), and at 3.5 MHz it adds 1.8 % to the filter's admittance
and turns its phase by 0.08 degrees. The fit absorbs the conductance mostly in R1 and C1 (11.67 kOhm and
45.77 pF, against 12.10 kOhm and 44.03 pF for lf alone). The table below compares the model's figures at tt with
the sign-off run of commit 367ab71. Over the Kvco spread the new run's bandwidth is 3.275 to 4.035 MHz.

| Figure | 367ab71 | fdbe702 |
|---|---|---|
| c2_pf | 2.55 | 2.585 |
| bandwidth_lock_mhz | 4.067 | 4.008 |
| peaking_lock_db | 0.961 | 0.943 |
| phase_margin_deg | 58.8 | 59.2 |
| model_correction_pct | 47.3 | 46.7 |

The loop bench at tt (signoff sim on commit 255c72e, whose circuit and bench are those of e56f812) then read the
figures below, against the sign-off run of commit 367ab71, which had no monitor, and the run of commit cc09ceb
with the first monitor. The settling run has no monitor, and its overshoot comparison moves with the model's new
fit alone.

| Figure | 367ab71 | cc09ceb | 255c72e |
|---|---|---|---|
| correction_pct | 41.9 | 38.5 | 41.4 |
| step_error_pct | 5.38 | 8.82 | 5.31 |
| base_drift_ps | −0.52 | not listed here | −0.62 |
| overshoot_error_pct | 19.2 | not listed here | 17.0 |
| settle_error_ps | 20.14 | 20.14 | 19.13 |

Only tt was run for the model and loop benches, so ss and ff are not known here.
