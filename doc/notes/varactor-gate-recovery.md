# varactor: slow recovery after a step of vtune

In a development version of the vco bench, vtune stepped between the two window ends inside one transient (tt).
After a step down the frequency kept drifting for more than 3 ns, about 35 MHz in all, so a window placed 0.5 ns
after the step read a frequency well away from its settled value.

A step of vt moves charge through the varactor onto its gate node, which sits behind the 300 fF coupling
capacitor. The gate DC shifts by about a quarter of the step and returns through the gate feed, 20 kohm at the
time, with a time constant near 8 ns.

The gate feed was reduced to 4 kohm. Its loss referred to the tank is still small against the coil, and the
recovery is below 2 ns, far faster than the loop. The band sweep no longer steps vtune at all: two copies of the
oscillator sit at the two window ends.
