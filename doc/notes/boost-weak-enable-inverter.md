# boost: a weak enable inverter let enb bounce

The largest lv terminal pair in the boost bench at ff is 1.42 V, across the series PMOS of the phase gating
(ga to pa) when en falls. An attempt to soften that edge gave the enable inverter 1 um channels.

The boost bench at ff then showed 1.51 V from vdd to enb, above the 1.5 V lv rating. enb drives the gates of the gating stacks, whose drains switch at the clock rate, and the weak
inverter could no longer hold enb against that coupling, so enb bounced below vss on every clock edge.

The enable inverter was returned to minimum length. The gating peak of 1.42 V at ff is a short kick at the en
edge, not a steady level, and stays within the rating.
