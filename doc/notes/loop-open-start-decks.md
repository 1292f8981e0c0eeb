# Loop start decks: switch charge with the pump at code 0

The start decks of the loop bench find the start vtune on the whole IP with the loop open. The first version kept
the reference running and set the pump code to 0, so that the hold preset's divider stayed off vtune. At tt the
third start deck, with its reference edges within 3 ps of the feedback edges, lost about 13 mV on C2 at every
pulse pair (vtune 0.643 V, then 0.631 V and 0.615 V after the next two pairs), and its frequency fell by 0.6 MHz
during the read.

With no current in the pump's sources, psum and nsum float whenever a steering switch is off. The gate edges of the
steering switches kick them by up to 100 mV, and the next pulse shares that charge with C2. In lock the same pulses
carry balanced currents and the loop sets its static phase error to cancel the charge, so the open deck was not the
state that the runs start from.

The start decks now hold the reference low. The detector raises dn at the first feedback edge and keeps it, so the
switches rest and vtune floats on the filter with no pulses at all. Each later start deck starts from the one
before, with dn already held. The transistor runs repeat the last start deck up to a feedback edge before which dn
is held alone, place their first reference edge on it, which clears the detector, and switch the pump to its code
0.8 ns later.
