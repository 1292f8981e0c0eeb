# Loop bench: the settling run waited for a start deck

The settling run took the fitted oscillator's divider delay from the first start deck of the whole IP whose read
had settled, so it could start only once that deck was done: 1.8 minutes after the loop inputs at tt in the
sign-off run of commit 4d40cdc. At tt the settling run is the longest deck before the transistor runs (742 s of
CPU time), and those runs wait for its static phase error.

The delay did not reach the run. The model's feedback phase is fref (t - delay) + excess / ratio + theta, and
theta was set so that the first feedback edge lands settle_error after the reference edge at counted; with
phase = fref (landing - delay) + drift x landing and theta = ceil(phase) - phase, the delay cancels at the landing
and every later edge follows from the excess phase. Two 100 ns copies of the settling deck at tt, one with the
start deck's 657.03 ps and its theta, one with no delay and theta moved by fref x 657.03 ps, gave the same phase
error on every one of their 14 reference cycles to the printed 1 fs (worst 233.297 ps, last 161.129 ps).

The model has lost its delay parameter. Its theta alone places the first edge, and the settling run starts as soon
as the loop inputs are read, beside the start decks. The settle_delay_ps figure is gone.
