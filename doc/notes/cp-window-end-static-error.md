# cp: static phase error at the ends of the window

The pfd_cp bench now reads the static phase error at 0.3 V, vdd/2 and vdd - 0.3 V in every run, which bounds it
at any lock point inside the window. At vdd/2 and at the lock point it is within 2 ps at tt, but at the ends of
the window it is far larger, and the net charge per picosecond of offset is much smaller than the pump current.

| Pump | vtune (V) | Static error (ps) | Charge per offset (uA) | DC current, code 11 (uA) |
|---|---|---|---|---|
| before the cascodes | 0.3 | -29.5 | 226 | 393 |
| before the cascodes | 0.6 | +1.7 | 359 | 440 |
| before the cascodes | 0.9 | +80.1 | 67 | 446 |
| cascoded sinks | 0.3 | -41.4 | 229 | 420 |
| cascoded sinks | 0.6 | -1.1 | 376 | 440 |
| cascoded sinks | 0.9 | +43.5 | 90 | 441 |

All figures are from the nominal run at tt. At ss the cascoded pump reads -45.8 ps at 0.3 V and +124.0 ps at
0.84 V, and at ff -41.4 ps at 0.3 V and +31.3 ps at 0.96 V (nominal runs). In the ten mismatch samples at tt the
cascoded pump reads -51.8 to +16.6 ps at 0.3 V, -4.5 to +28.3 ps at vdd/2 and +1.3 to +626 ps at 0.9 V, where the
charge per offset falls to 24.5 uA in one sample. The earlier pump's samples read up to 3805 ps at 0.9 V.

A trace of one cycle at 0.9 V (earlier pump, tt) shows the cause. The up output switch is a PMOS whose source,
psum, sits about 5 mV above vtune, so it conducts only once its gate falls below about 0.5 V, 60 to 80 ps after the
down output switch has turned on. The down switches, on the other hand, run as cascodes above about 0.55 V of
vtune (nsum stays near 0.55 V), and the dump buffer holds dump 17 to 20 mV below vtune at the top of the window, so
psum and nsum move at every edge. The up pulse delivers its charge late and partly, and extending it adds little.
At 0.3 V the same happens to the PMOS switches' source-to-gate voltage from the other side.

The fix is still open. The switch drivers were sized to make both switches of a pair overlap at vdd/2, and the
next step is to make the switch timing independent of vtune: drive each PMOS switch's gate below vss or raise psum
with the dump, and keep the dump buffer within a few mV over the whole window.
