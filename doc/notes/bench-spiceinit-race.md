# bench: start-up file rewritten under a starting deck

The model's timing decks at tt (model bench's decks, stand-in loop inputs) stopped once with "ngspice failed on
model_timing_boost.cir", and its log showed "Unknown model type psp103va" for every kit transistor. Two decks are
started side by side, and each start rewrote the .spiceinit beside the decks. The second start truncated the file
while the first ngspice was still reading it, so that run loaded no OSDI models.

The start-up file is now written under a name of its own and renamed into place, so a reader always sees the whole
file. The run failed loudly, as it must, so no figure was taken from it.
