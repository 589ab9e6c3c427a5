# ring: switched-capacitor bands shrank the fine range

Seen: a first vco_cell with binary switched capacitors for the bands (0.5 fF
unit, 7.5 fF in all) and a fixed varactor pair gave a fine range of only
+-5.5 % in the band with all capacitors in and +-9 % with all out (tt,
hand-written probe deck of the ring, 3 ns transients, schematic): short of
the +-10 % that 8 % headroom plus half a band step needs.

Cause: a band capacitor adds fixed charge at the node, so the varactors'
share of the node capacitance, and with it the fine range in %, falls in
exactly the bands that the fast corner needs.

Fix: the bands step the load conductance instead (binary tail segments
behind NMOS switches, with matching load resistors behind PMOS switches, so
I*R stays put) and the node capacitance is mostly varactor in every band:
+-18 % fine range in all 16 bands (python3 -m benches.ring --corner tt).
