# Floorplan sketch of the lane and its long nets

Nothing is drawn: this is an estimate, made to give the long nets of the
clock path a wire load that a layout would roughly have. Its figures are
estimates from the kit's design rules, the circuits' fin counts and the
flow's per-length capacitance, each named below. Wire loads of the
schematic come from here (circuits/lane.sp); an extracted layout would
replace them.

## What was read

- The ASAP7 design-rule manual (`$PDK_ROOT/asap7/docs`, the "ASAP7 PDK
  design rule manual", release 201207a), read as text from the PDF's
  streams: section 3.3, FIN design rules: FIN.S.1, exact vertical fin pitch
  27 nm; section 3.4, GATE design rules: GATE.S.1, exact horizontal gate
  pitch 54 nm, GATE.W.1, gate width 20 nm; the M1 rules (which apply to M2
  and M3): M1.W.1, minimum width 18 nm, M1.S.1, 18 nm spacing, so a 36 nm
  track pitch; section 3.14, M4-M5 design rules: M4.W.1, minimum width 24
  nm, tracks at 2N times that width (M4.AUX.2), so a 48 nm track pitch;
  M4.W.2, widths up to 480 nm (odd multiples of the minimum, M4.W.3-W.5).
- The flow's asap7 platform, `$FLOW_HOME/platforms/asap7/setRC.tcl`
  ("correlation result (aes, cva6, ibex, riscv32i)"), per-layer wire RC in
  the liberty's units (fF and kohm, `capacitive_load_unit (1,ff)` and
  `pulling_resistance_unit : "1kohm"` in the platform's NLDM libraries),
  per um of wire:

  | layer | C (fF/um) | R (ohm/um) |
  |---|---|---|
  | M2 | 0.1845 | 46.2 |
  | M3 | 0.1540 | 36.3 |
  | M4 | 0.1894 | 20.3 |
  | M5 | 0.1716 | 19.3 |

  The wire loads below use **0.19 fF/um**, the largest of M2-M5 (M4's),
  for every route: the long nets run on M4 (horizontal) and M5 (vertical),
  with M2/M3 only in the stubs into each cell.

## Block sizes

A device's area is taken as its fins times one gate pitch (54 nm) by 1.5
fin pitches (40.5 nm: the active's spacing shared over four fins a finger),
times 3 for the dummy gates at each device's ends, source/drain contacts,
M1-M3 local wiring and well taps: **0.0066 um² a fin**. The kit has no
resistor or capacitor devices (the circuits' R and C are ideal elements),
so their area is an assumption, not a kit figure: 0.5 um² a resistor, and
a finger capacitor in M2-M5 at about 8 fF/um² (a finger a track, with
about half of each layer's per-um capacitance above as coupling to its
neighbours: 0.09/0.036 + 0.077/0.036 + 0.095/0.048 + 0.086/0.048 fF/um²).
Fins, resistors and capacitors counted from circuits/*.sp (each block with
its leaf cells):

| block | fins | devices (um²) | R | C (fF) | area (um²) | side (um) |
|---|---|---|---|---|---|---|
| term (centre tap; the pads' 150 fF are the pads') | 0 | 0 | 2 | 1500 | 188 | 13.7 |
| ctle | 300 | 2.0 | 6 | 454 | 62 | 7.9 |
| la (2 la_stage) | 256 | 1.7 | 4 | 0 | 4 | 1.9 |
| offdac | 526 | 3.5 | 28 | 0 | 17 | 4.2 |
| hogge_pd | 424 | 2.8 | 12 | 0 | 9 | 3.0 |
| fd (with fd_logic) | 1000 | 6.6 | 24 | 16 | 21 | 4.5 |
| div | 144 | 0.9 | 4 | 0 | 3 | 1.7 |
| deser (with 5 c2c) | 1446 | 9.5 | 36 | 0 | 27 | 5.2 |
| ring (4 vco_cell, 4 phbuf) | 6140 | 40.3 | 64 | 880 | 182 | 13.5 |
| Q dummies xqd1..3 | 198 | 1.3 | 6 | 0 | 4 | 2.1 |
| cp_pll, cp_fll | 984 | 6.5 | 42 | 200 | 53 | 7.2 |
| cpdac | 495 | 3.3 | 163 | 0 | 85 | 9.2 |
| lpf | 0 | 0 | 1 | 5100 | 638 | 25.3 |
| bias | 11 | 0.1 | 12 | 200 | 31 | 5.6 |

About 11 800 fins, 78 um² of devices; with the passives about 1 300 um².
The rows of the pumps, the cpdac and the bias are counted from the circuits
of commit 1149666 (their unit cells: the cpdac's 163 resistors, each a
cell's own degeneration, take 82 um² at the table's 0.5 um² a resistor);
the sketch below and the loop nodes' route estimate still place the
earlier cpdac of about 1 um² (signoff/pending, floorplan.cpdac_row).
The capacitors (the filter's 5 pF, the centre tap's 1.5 pF, the ring's
sixteen 55 fF couplings) take most of it, the transistors little.

## The sketch (x and y in um)

```
 y=0  +-------------+-------+------+---+-----+--+------+
      |  term       | ctle  | la + |pd | fd  |dv| deser|     data path, left to right
      |  (pads at   |       | off- |   |     |  |      |
      |   the left) |       | dac  |   |     |  |      |
 y=8  |             +-------+------+-+-+--+--+--+---+--+  <- I/Q bus, M4, y = 8.5, x 29..44
      |             |               |q1   |q2  q3|  |     (Q dummies beside their I loads)
 y=14 +--------+----+--+------+     +-----+------+--+
      |  lpf           | cp   |     |   ring        |
      |  25 x 25       | cp   |     |   13.5 x 13.5 |     phbufs on the ring's top edge
      |                | cpdac|     |  (4 vco_cell) |
      |                | bias |     |               |
 y=39 +----------------+------+     +---------------+
      x=0             25     32    29..42.5
```

Along x: term 0-14, ctle 14-22, la and offdac 22-28, hogge_pd 28-31, fd
31-36, div 36-38, deser 38-44 (the data path in one row, y 0-8); the loop
filter x 0-25 below the front end, the pumps, cpdac and bias x 25-32 beside
it, the ring x 29-42.5 under the detector, the fd and the divider, with its
four phase buffers on its top edge.

## The long nets

| net | from | to | route | length (um) | load (fF, wscale 1) | in circuits/lane.sp |
|---|---|---|---|---|---|---|
| i_p, i_n (I clock) | Xbuf_i, ring top edge | nine latch clock pairs: hogge_pd 4, div 2, deser Ae/Ao 2 (and the fd's xor input) | bus on M4 at y 8.5 from x 29 to 44 (15), M5/M3 stubs into each cell (about 1.5 each, 3 in deser), the rise from the buffer and the detours around the cells | 30 | 5.7 | xring cwi=5.7f |
| q_p, q_n (Q clock) | Xbuf_q | the fd's xor input and the three Q dummies xqd1..3 | beside I in the same bus, to the dummies placed along I's loads, so that both carry the same wire (the 90 degrees hold only with equal loads: docs/notes/lane-iq-balance.md) | 30 | 5.7 | xring cwq=5.7f |
| vbn | bias (x 25-32) | every tail of the lane: ctle, la, offdac, pd, fd, div, deser, ring, pumps, cpdac | along the data row (x 14-44, 30), along the loop row (x 25-44, 19) and about 40 in drops into the cells | 90 | 17.1 | xbias cwvbn=17.1f |
| vc_p, vc_n (loop) | lpf's right edge | the pumps, cpdac and the ring's four stages (varactors) | from the filter past the pumps (7) and along the ring (13.5) | 20 | 3.8 | lpf `cwvc`, set by circuits/lane.sp xlpf |

Each load is the length times 0.19 fF/um, on each wire of the pair, and
the schematic multiplies it by wscale as it does every local net's
0.15 fF (wscale = 2 doubles it). The 0.15 fF of a local net stays on every
other net.

Not modelled: the routes' resistance. At M4's 20.3 ohm/um the 30 um clock
wire is about 0.6 kohm at minimum width (0.2 kohm three tracks wide), in
series with the latches' gates; the simulations carry capacitance only, as
the project's tool notes say of extraction. Nor the coupling between I and
Q in their bus (the per-um figure is each wire's total).
