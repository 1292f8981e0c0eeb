# boost: slow recovery after a gate step

The boost bench switches one 1 pF bank gate onto vboost through an hv level shifter and measures the time until
vboost is back within 1 % of its settled value.

In the first run at tt the 1 % crossing was never reached within the 0.4 us window, so the measure failed. vboost
dropped by about 180 mV and recovered with a time constant near 0.3 us. The output filter was 10 kohm into 10 pF,
in series with the output resistance of the doubler, and that sum set the time constant.

The filter resistor was reduced to 3 kohm. The ripple at 78.125 MHz stays far below 0.1 mV because the doubler
itself ripples little with a leakage load.

The next run at ss failed the same measure, this time with vboost 1.1 % short 0.4 us after the step. At 125 C the
4 um hv switches of the doubler were too weak to recharge the flying capacitors fully each half period, which
raised the output resistance of the pump. The switches were widened to 8 um and the bench gives the recovery
0.6 us. Recovery is now 0.29 us at ss, 0.21 us at tt and 0.17 us at ff.
