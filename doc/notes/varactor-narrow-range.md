# varactor: range too close to the code step

In the band sweep of the vco bench (tt) the varactor moved the carrier by about 40 MHz over the pump's window
(62 MHz/V at band code 40), while a band code moved it by 15 to 18 MHz and the carry from code 31 to 32 by about
30 MHz. Seven adjacent pairs overlapped by less than 0.3 of the varactor range, and a few MHz of reading error
turned the worst pair negative.

The varactor had been cut to 54 um to save tank loss, and its 300 fF coupling capacitor passed only about three
quarters of its swing to the tank.

The pair is now 80 um at 0.2 um with a 440 fF coupling capacitor. The varactor bench gives 24 fF of swing per side
at tt (16 fF before). The varactor adds about 0.2 mS of loss per side, which the start-up margin pays for.
