# Loop bench: decks started side by side lost their device models

The model bench stopped at tt in its band decks: ngspice reported "Unknown model type psp103va" and ran no
simulation in one of the three decks started together.

Every deck start rewrote the ngspice start-up file beside the decks, which loads the kit's OSDI models. A deck that
read the file while the next start had just truncated it loaded no models. The start-up file is now written under a
temporary name and renamed, so a reader sees either the old or the new file, never a partial one.
