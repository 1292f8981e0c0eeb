# model: pump flicker scaled by the duty

The model multiplied the whole of the pump's .noise spectrum by the duty, the share of each reference period that
the pump is on in lock (0.079 at ss, from a 506 ps on-time). In the sign-off run of commit 5d81373 (model bench,
ss) the pump then gave 0.6612 ps of the 0.6929 ps integrated jitter.

The pump's current sources, mirrors and replica amplifier run all the time and reach vtune only while the pump is
on. White noise gated by the pulse keeps its density spread over every harmonic of the reference and averages as
the duty. Noise far below the reference rate barely moves within one pulse, so each pulse takes one sample of it
and it averages as the duty squared. Below the pump's 1/f corner (716 kHz at ss, before the duty) its density is
nearly all 1/f, so inside the loop's bandwidth the pump's noise was overstated by up to one over the duty.

The pump's .noise run now writes its noise by source (a summary point at every frequency, written as an ASCII raw
file). Its 1/f sources, the flicker of every MOS device and the 1/f noise of every resistor, are summed as the 1/f
part, and the rest of the total is the white part. The white part is scaled by the duty and the 1/f part by its
square. The reduction stops if the raw file's total differs from the spectrum written beside it, or if the run
holds no 1/f source. The model bench prints both parts' shares of the jitter and the pump's 1/f corner.

The table below compares the pump's share and the whole jitter at each corner. "Before" is the sign-off run of
5d81373, "after" the model bench at commit e0c6192, one `signoff sim` run a corner. The "after" jitter also holds
the oscillator's tail upconversion, which came with the same commit (note "no 1/f^3 region in the oscillator's
estimate").

| Corner | Duty | Pump 1/f corner | Pump share before | Pump share after | White part | 1/f part | Jitter before | Jitter after |
|---|---|---|---|---|---|---|---|---|
| tt | 0.056 | 881.0 kHz | 0.5339 ps | 0.3773 ps | 0.3660 ps | 0.0919 ps | 0.5575 ps | 0.7489 ps |
| ss | 0.079 | 716.4 kHz | 0.6612 ps | 0.4787 ps | 0.4597 ps | 0.1336 ps | 0.6929 ps | 0.6758 ps |
| ff | 0.041 | 1029.8 kHz | 0.4293 ps | 0.2997 ps | 0.2929 ps | 0.0635 ps | 0.4537 ps | 2.4517 ps |
