# Margin scan: the offset-current DAC's shift was not additive

Seen: `python3 -m benches.scan --corner tt` (first form: the nominal
circuit, codes 32, 63 and 0 each held in place at data phases 0.05, 0.5 and
0.95 UI in one transient, the DAC of that time). The step that code 63 added
to the averaged current into the held filter read +1.60, +2.38 and +4.07 uA
at the three phases, and code 0's -3.21, -2.35 and -0.45 uA, where the DAC's
own differential current was +2.38 / -2.46 uA (benches/loop.py). The step
drifted over each code's three segments, hundreds of ns.

Cause: that DAC steered one-sided currents: code 0 sourced 64 u into out_n
alone, code 63 31 u into out_p, so each end code also injected a
common-mode current of 32 u / 15.5 u (2.4 / 1.2 uA). The pump's CMFB takes
the common mode back only through its pulses, by unbalancing its P and N
pulse currents, which also changes their differential sum; so the phase
shift depended on the pulse duty (the data phase) and settled slowly.

Fix: a push-pull DAC (circuits/cpdac.sp): every bit that is on sources its
current into one loop node and sinks the same current from the other. What
is left in the common mode is the P/N mismatch only. The scan bench now
measures the detector and pump's characteristic at code 32 and adds the
DAC's current step at the loop nodes' voltages; `--validate` holds the end
codes in place once to compare the two.
