# channel: ladder fit off below 30 MHz

Seen: with 13 branch corners from 30 MHz to 300 GHz the ladder's S21
(Python ABCD, python3 -m model.channel) was 0.18 dB off the model near
9 MHz, where the largest error to 16 GHz sat.

Cause: below the lowest branch corner no branch has a real part, so the
ladder's resistance stays at R0 (DC) while the model's skin term
Rs*sqrt(f) already adds a few tenths of an ohm.

Fix: 19 branch corners from 3 MHz to 300 GHz (LADDER_BRANCH_F_HZ): the
largest difference to 16 GHz fell to 0.11 dB (now at 16 GHz itself,
the ladder loses 0.11 dB less there), the pulse error of the Python ABCD ladder from 0.9 % to 0.5 %.
