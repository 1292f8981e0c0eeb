# Model inputs: the cold probe at ff creeps with vboost

The model bench at ff stopped in its band search: the cold probe at the reset band (code 32) had not settled after
its 20 ns deck and six continuations of 8 ns. Over the seven decks the carrier moved 4.04, 2.86, 2.14, 1.71, 1.34,
1.24 and 1.06 MHz between the halves of the last 4 ns read, against the settle check's 1 MHz.

The seeds of the continuations show the cause. vboost rose from 2.484 V to 2.509 V, by 6.4 mV in the first
continuation and 3.8 mV in the sixth, and every bank gate that sits at vboost followed it; the tail node moved by
less than 1 mV a deck. The gate supply deck had settled vboost alone, with 3 fF of wiring, at 2.484 V. With the
tank, the bank switches' gate-drain capacitance rectifies part of the swing into the gates (bank_cd bit 5's gate
sits at 2.563 V, above vboost), and the drivers return it to vboost, so vboost settles higher, with a time constant
near 60 ns, and the banks' capacitance and the carrier follow it.

The group decks may now go on up to twelve times instead of six. Only the cold probe needs the extra continuations;
the later decks start from its state.
