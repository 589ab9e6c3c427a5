# deser: master-slave race on ck2 edges

Seen: hogge_pd + div + deser with PRBS7 (schematic,
`python benches/cml.py --corner tt --check deser`) gave 65 errors in 276
bits; d0..d3 changed on the falling ck2 edge as well as the rising one, and
the hold time at ck2g's rising edge was 8 ps. With ck2 buffered (below, first
step) tt passed (0 errors) but slow (ss, 0.665 V, 100 C) still gave 27
errors in 272 bits, hold 50 ps.

Cause: div's output drove ten cml_latch clock pairs directly and its edges
slowed to ~50 ps. Around the crossing of a clock edge both latches of a
master-slave pair on the same clock are half transparent, and with ~4 ps
data-to-q the master's new value ran through the slave. Sharper edges only
narrowed the window; at slow it was still hit.

Fix: (1) ck2 buffers inside deser (cml_latch held transparent, ck_p on vdd)
so no driver sees more than a few clock pairs; (2) chained buffers give three
clock levels, each a buffer delay (~6 ps) later, and every latch on ck2 is
clocked one level later than the latch it feeds: a master now opens only
after its slave has closed. The opposite edge (slave opens while the master
is still transparent) is harmless because the data are mid-bit there.
