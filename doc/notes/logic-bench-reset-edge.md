# logic bench: count clock domain left unknown at the first reset

In the first run of the plant bench the band search applied unknown codes. The bench held rst_n low from time 0
through its declaration, so Icarus saw no falling edge, and the count-clock domain, whose clock does not run
before the oscillator starts, was never reset. Its Gray counter stayed unknown. In silicon an asynchronous reset
acts on its level, but Icarus runs an always block on the edge alone.

The bench now drives rst_n from unknown to low, so the first reset has its edge like every later one. The reset
test asserts reset before any clock edge, with the count clock stopped and every other input unknown, and counts
unknown outputs from then on.

An earlier run made no progress at all. The plant subtracted its integer reference codes from the logic's codes,
which SystemVerilog evaluates unsigned, so bCT 0 against the reference bCT 1 gave a carrier of about −3·10^17 Hz.
The plant now converts every code to an integer first.
