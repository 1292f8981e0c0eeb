# Loop transistor run: correction against the loop's own values

The first loop's transistor run removed 18.3 % of a 100 ps phase step in ten reference cycles at tt, where a hand
calculation from its own values (Kvco 77.4 MHz/V, Icp 440 uA, R1 12.1 kOhm, C1 44 pF, C2 1.42 pF) gives about 52 %.

Cause. The 77.4 MHz/V came from a tuning curve read before the oscillator settled. Read settled, the slope at the
lock point is 40.0 MHz/V at tt (band code 30, calibration pair 0), and the varactor is steep below 0.45 V and flat
above (39.8 to 371 MHz/V over the window). The sampled-data model at the bench's own inputs then removes 31.3 % of
the step.

The rebuilt run removes less than the model at tt and ss and more at ff, as the table below shows (loop bench, transistor run, and
the model's agreement verb on the same run's step error).

| Corner | Kvco at lock (MHz/V) | correction_pct | model (%) | step_error_pct | base_drift_ps |
|---|---|---|---|---|---|
| tt | 40.0 | 9.9 | 31.3 | 21.4 | -21.25 |
| ss | 33.0 | 12.0 | 22.6 | 10.6 | -17.61 |
| ff | 78.9 | 71.8 | 61.9 | 9.9 | -34.99 |

An earlier run at tt with pair 3 and trim 3 (band code 18, 44.8 MHz/V) gave 19.6 % against the model's 34.4 %
(14.7 %) with a base drift of -4.97 ps. The low, flat slope of the varactor at the lock point also sets the model's bandwidth near 1.6 MHz
at tt, below the specification's 2.5 MHz, which is a matter for the varactor and the pump table. Why the
transistors fall short of the model is still open: the base runs themselves drift by 17 to 35 ps, and the
difference of two runs that both move is a fair step response only while the loop stays linear.
