# logic: calibration sweep that never lowered the DAC

In the first run of the logic bench at tt the sweep ran through its eight pairs and started again from pair 0
with the DAC still at code 48, so it never flipped and never reached the failure flag. The test for the next pair
added one to the 3-bit pair index, and after pair 7 the sum wrapped to 0, which passed for "another pair left".

The next pair index is now formed one bit wider and compared with the number of pairs in the band, so the end of a
sweep is seen and the DAC steps down. The cold cases check the pair and the DAC code of the flip against the
plan's sweep on the plant's profile, and the failing-calibration case checks that the DAC reaches code 0.
