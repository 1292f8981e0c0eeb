* ----------------------------------------------------------------------------
* behavioural.sp  fitted oscillator and divider stand-in for the settling run
* ----------------------------------------------------------------------------
* This stand-in is used by the loop bench's settling run alone. Its tuning curve
* comes from transistor runs of the oscillator group made by the same bench at
* the same corner, its phase places the first feedback edge, and it is never
* part of the IP.

.subckt oscillator_model vtune fb vdd vss
+ vdd=1.2 fref=156.25e6 ratio=32 theta=0 gate=0 sharpness=15
+ v1=0.3  v2=0.42 v3=0.54 v4=0.66 v5=0.78 v6=0.9
+ f1=5e9  f2=5e9  f3=5e9  f4=5e9  f5=5e9  f6=5e9

* excess phase
* The node holds oscillator cycles beyond ratio times the reference, so it stays
* small over microseconds and keeps full precision.
bexcess  vss     excess  i = 1e-9 * (pwl(v(vtune), v1, f1, v2, f2, v3, f3, v4, f4, v5, f5, v6, f6)
+        - ratio * fref)
cexcess  excess  vss     1n
rexcess  excess  vss     1g

* divide by ratio, smooth edges
* The edge takes about 150 ps, so a 50 ps step still samples it. The time-step
* control does not see an edge that is a function of time alone. A kit buffer
* then gives the detector an edge as sharp as the divider's own.
bfb      edge    vss     v = 0.5 * vdd * (1 + tanh(sharpness * sin(6.283185307179586
+        * (fref * time + v(excess) / ratio + theta))))
+        * 0.5 * (1 + tanh((time - gate) / 10p))
rfb      edge    slow    1k
cfb      slow    vss     20f
xfb      fb      slow    vdd     vss     sg13g2_buf_2
.ends oscillator_model
