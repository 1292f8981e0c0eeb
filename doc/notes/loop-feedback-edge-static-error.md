# Loop settling run: static phase error set by the model's feedback edge

The first full settling runs ended at -48.5 ps (tt) and -50.9 ps (ss) against the 50 ps limit, although the
pump group's bench gives a static error near -11 ps. The fitted oscillator then drove the detector's fb input
with its own 150 ps edge.

An open-loop check (pfd and cp with vtune held at 0.483 V, net pump charge per cycle against the fb offset, tt)
put the zero of the charge at -25 ps with the 150 ps model edge and at about +8 ps with the same edge passed
through a kit buffer (sg13g2_buf_2). The flip-flop's clock-to-output delay follows the input slew, so a stand-in
with a slow edge shifts the lock point by about 30 ps.

The model now ends in a kit buffer, so the detector sees an edge as sharp as the TSPC divider's own output.
