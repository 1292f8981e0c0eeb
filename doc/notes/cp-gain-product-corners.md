# cp: Icp*R1 moves beyond vdd at the corners

The pump reference forces 0.4 vdd across eight rppd segments matched to R1, so Icp*R1 should follow vdd alone.
The cp bench reads Icp*R1 at code 11 and vdd/2 at -0.01 % against 440 uA x 12.1 kOhm at tt, -8.31 % at ss and
+10.29 % at ff. vdd accounts for -5 % and +5 %, which leaves -3.5 % and +5.0 % unexplained.

An operating point of the pump at each corner splits the error. The reference amplifier leaves xref about
30 mV below its input at every corner, which is about 1 % and nearly constant. The mirror from the reference
current to the pump current reads 23.4 at tt, 22.8 at ss and 24.4 at ff against a nominal 22. The PMOS mirror
into nref moves by -0.9 % and +1.7 %, and the NMOS mirror from nref into the sink units by -1.7 % and +2.9 %.
Both stages run their two sides at different drain voltages (the PMOS diode at about 0.5 V against 0.9 V, the
NMOS diode at 0.34 V against about 0.5 V), and a 6 % width trim that centres them at tt does not hold over
temperature.

Doubling the length of every NMOS sink and of its diode was tried and left the error unchanged (ss -2.5 %,
ff +5.3 % beyond vdd), so drain voltage alone does not explain it. The fix is still open. The next step is to
run both mirror stages at equal drain voltages (a cascode on the PMOS mirror output and a sink diode whose
drain is raised to the sinks' level) and to trim the reference amplifier's offset.
