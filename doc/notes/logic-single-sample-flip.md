# logic: one comparator sample froze the calibration

A single high decision froze the codes, so one glitch of the comparator (a kick from a code change, a supply
spike) picked whatever pair was dwelling at that moment, with no later check.

A flip is now decided twice. The first high decision sends the codes back to its pair for one more dwell, and
only a second high decision freezes them. A low second decision is taken as a glitch and the sweep goes on from
the next pair. The bench's glitch case forces the comparator high for one cycle at the end of pair 1's dwell at
DAC code 48, and the sweep then rejects that flip and chooses the plan's pair 4 at DAC code 38 (logic bench of
commit 091d2f7).
