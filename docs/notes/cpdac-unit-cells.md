# cpdac: one chain of single devices spread its full scale and its carry

Seen: the offset-current DAC of commit 42e1e09 (circuits/cpdac.sp: a
degenerated 100-fin PMOS diode, its copy and a 100-fin NMOS diode, then one
source and one sink device a bit of 2^k fins), measured with
`python3 -m benches.cpdac --corner tt` (schematic; outputs at vdd/2; the
pump bench's loop draw, seeds 0 to 19, the cpdac's own devices drawn): its
full scale spread 11.4 % rms at code 63 and 13.2 % at code 0 (worst
-22.5 / -34.8 %, seed 16), the DNL at the 31 -> 32 carry 2.41 LSB sigma
(worst -5.56 LSB) and 10 of the 20 seeds were not monotonic. Nominal, the
carry read -0.164 LSB (tt), -0.203 (slow), -0.154 (fast).

Cause: the loop draw gives every logical device one 12 mV-sigma offset
whatever its fins, and each of that DAC's bits and diodes was one device.
A degenerated device (0.10 V on its resistor, weak inversion) moves its
current by about 12 / (106 + n Ut) ~ 8.6 % a sigma, so the end codes carry
the 32-unit bit's source and sink, each diode and the copy at that much
each, about 12-13 % rms together; and the carry is bit 5's one device
against bits 0..4's five, 8.6 % of 32 units a side, ~2.3 LSB. The nominal
carry error was the 1-fin switches: bit 5's switch carried 32 units on one
fin, so its cells' drain sat higher and their current fell 0.5 %.

Fix (commit bb7c69d): unit cells. Every weight 2^k is 2^k cells a side,
each a 1-fin device on its own source node through its own 1.16 Mohm
(benches/mismatch.py reads each as a logical device with its own draw: the
loop set now holds 199 cpdac devices, was 52); the PMOS diode, its copy and
the NMOS diode are 12 cells each of 8 fins on their own 150k; the reference
stays one PLL-pump tail unit on vbt. The switches have max(1, 2^k/4) fins,
at most 4 units a fin. The full scale is ~0.35 UI of the detector and
pump's characteristic (8.2 uA/UI nominal at tt): u = 91 nA. Expected: a
32-cell weight 1.1 % in the differential, the reference cells ~3 %, the
tail 4-5 % (one device): ~5 % rms; the carry 0.48 LSB sigma.

Measured (same bench, same seeds, schematic, circuit of bb7c69d):

| figure | before (42e1e09) | after (bb7c69d) |
|---|---|---|
| full scale i63 / i0, tt (uA) | +2.656 / -2.727 | +2.836 / -2.927 |
| slow | +2.280 / -2.339 | +2.432 / -2.510 |
| fast | +3.005 / -3.087 | +3.207 / -3.310 |
| carry DNL nominal tt / slow / fast (LSB) | -0.164 / -0.203 / -0.154 | -0.002 / -0.003 / -0.002 |
| non-monotonic steps, nominal, each corner | 0 | 0 |
| full-scale rms over seeds, i63 / i0, DAC's devices | 11.4 / 13.2 % | 4.1 / 4.6 % |
| worst (seed) | -22.5 / -34.8 % (16) | +12.6 / +14.6 % (5) |
| carry DNL sigma / worst (LSB) | 2.41 / -5.56 | 0.43 / +0.83 |
| non-monotonic seeds | 10 of 20 | 0 of 20 |
| with the PLL pump and bias drawn too: rms i63 / i0 | 16.9 / 19.3 % | 12.5 / 12.6 % |
| carry DNL sigma there (LSB) | 2.31 | 0.41 |
| DC deck (64 codes), CPU s at tt | ~52 | ~150 |

Seed 5's +14.6 % is its draw: the PMOS diode cells' mean offset -10.7 mV
(3.1 sigma of a 12-cell mean) and the tail's +14.4 mV. The spread with the
PLL pump drawn as well is mostly vbt's (the pump's replica), which the
pump's own current carries too; the scan reads the ratio. The slow and fast
full scale follow the pump: against the old DAC they read 1.067-1.068
(i63) and 1.072-1.073 (i0) at every corner. What is left: the tail's one device, 4-5 % a
sigma, which a cell count does not move; the lane deck holds 147 more
transistors.
