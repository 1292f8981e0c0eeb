# logic: slip cases no longer slipped once tracking was on

With band tracking in place the two slip cases failed: the carrier put 3 MHz beyond the varactor's end drove
vtune out of the monitor's window, tracking stepped bank_cd, and the loop kept its lock, so no late pulse came
from lk or lkfb within 20 us.

Tracking did what it should, and the cases test the lock samplers, so they now hold the plant's window monitor
outputs low before the carrier is moved. No tracking step comes, the loop slips, and each case sees its sampler
flag the loss again. The cases first set the hold bit for this, until tracking was made to go on under the hold
bit (note "the hold bit left the loop open after a loss of lock").
