# lane: first closure at typical, block by block

All runs at tt (0.7 V, 25 C), transmitter PRBS7 0.6 Vppd from 50 ohm legs,
30 ps edges, the channel benches/channel_ladder.sp, 40 bits of settle and
254 bits compared at d0..d3. Figures are the schematic's (transistors)
except for the blocks named as stand-ins (benches/standins/, behavioural).

1. `python3 -m benches.lane --corner tt --standins ring,hogge_pd,fd,cp,cpdac,lpf,div,deser --os-code 32`
   (real term, ctle, la, bias): 64 errors in 254, a word-order fault of the
   stand-in deser (lane-standin-word-order.md); after its fix the same
   waveform gives 0 errors. la eye 713 mV, 0.935 UI; 1.0 CPU s a bit.
2. `python3 -m benches.lane --corner tt --standins ring` (everything else
   real: hogge_pd, fd, cp x 2, cpdac, lpf, div, deser, la with the offset
   code found by benches/offset_cal.py, 31): 0 errors in 254, alignment 40
   bits, la eye 712.2 mV and 0.934 UI, 0.390 pJ/bit (no ring current: the
   stand-in draws nothing from vdd), 2.66 CPU s a bit (872 s for 328
   bits). Lock phase from benches/lock.py: la data phase 0.908 UI, detector
   zero 0.515 UI (benches/cml.py pd_characteristic). vctrl stayed within
   +-4 mV of its start over the run.
3. `python3 -m benches.lane --corner tt --band 7` (no stand-in; band given
   by hand from the ring sweep of the same bench, vctrl bisected by
   benches/ring.py to 0.07061 V): see the end of this note.
   Result: 0 errors in 254, alignment 42 bits, la eye 713.0 mV and 0.934
   UI, 0.540 pJ/bit (6.17 mA from vdd, iref included), 3.43 CPU s a bit
   (1124 s for 328 bits), lock phase 0.393 UI, os code 31 (residual
   -1.17 mV). vctrl moved 0.067..0.074 V over the run (its start 0.0706 V):
   the PLL held the lock it started in. docs/img/eye_la.png is this run
   (scripts/plot_eye.py).

Not run: the whole search unattended (`python3 -m benches.lane --corner tt`
with no band given): its first try stopped in the ring bench's sweep ("1
band(s) failed: ... the ring did not oscillate") with the ring bench as it
then was; the same sweep's waveforms, measured again with the present
benches/ring.py, give every band (band 7 holds 4 GHz best, 16 % / 21 %
headroom). Slow and fast corners were not run.
