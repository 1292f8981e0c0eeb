# Logic bench: pump code in lock checked against a fixed 11

With the pump table's reset value set from the model (0xEDCB_A998, section 2 of the model's datasheet), the logic
bench reported one failure, in case cold_ff: "pump code 10 of the reset table at bCD 17". The bench checked the
pump code in lock against 11, the old value of every entry, and the first attempt at a table-aware check used the
entry of the band code held in lock.

The logic takes the pump code from the table once, at bCD[5:3] of the band found before calibration, and
calibration then lowers bCD by its pair (at ff from 24 to 17, entry 3 to entry 2). The code in lock therefore
belongs to the calibration's base band, not to the band held in lock.

The bench now compares the pump code in lock with the reset table's entry at the calibration's base band, and the
pump code during reset with the entry of the reset band (code 32). The logic bench at tt gives failures = 0,
calfail_flagged = 1 and unknown_outputs = 0, with pump codes 9, 9 and 10 in the cold starts at tt, ss and ff.
