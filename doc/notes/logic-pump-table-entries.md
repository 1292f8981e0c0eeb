# logic: pump table entry for band codes never used

The pump table was indexed by bCD[5:3], so entry 0 served codes 0 to 7, which are never applied, and codes 8 to
63 had only seven entries between them.

The entry is now (bCD − 8) / 7, so the eight entries share codes 8 to 63, seven codes each. The reset value
32'h7789_9ABC keeps codes 10, 9 and 8 at the bands of the last sign-off run (24 at ss, 36 at tt, 43 at ff, entries
2, 4 and 5). Every reader of the table uses the same rule: the logic, scripts/lib/presets.tcl, the model bench's
pump_code and the model's pump_table_code figure.
