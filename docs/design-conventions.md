# Design conventions

These hold between every pair of blocks; each cell's header repeats the part
that it relies on. The numbers live in `config/system.toml`.

## Devices and passives
- ASAP7 BSIM-CMG cards `nmos_lvt`, `pmos_lvt` (also `_rvt`, `_slvt` where a
  cell says why), `l=20n`, size by `nfin=`. Device names start with `N`.
- Every R is `{value*rscale}`, every C `{value*cscale}`; every internal net
  and every output port of a leaf cell carries `C... net vss {cwire*wscale}`.
  A leaf loads its outputs with that wire cap; inputs get theirs from the
  driver. Composites only instantiate.
- Nothing but transistors, R and C inside `circuits/`.
- Mismatch: one threshold offset a logical device, 12 mV sigma
  (`benches/mismatch.py`). Parallel instances of one device (`NAME_00`,
  `NAME_01`, ... on the same four nets) share one draw; a cell with its own
  degeneration resistor (its own source net) is a device of its own, named
  alike or not (`mismatch.group_parallel`). Arrays of such unit cells are
  used where one device's draw would otherwise set a ratio or a whole
  current: the cpdac's weights, the bias cell's diode, the pumps' tail-bias
  replica, the pumps' P sources (four up and two dn cells) and up tail (two
  cells). The lane's draw covers every
  device that sets the lock point: the whole Hogge detector (latches and
  XORs), the phbuf that clocks it (`xring.xbuf_i`, found as the one driver
  of xpd's clock nets), both pumps, the cpdac, the bias cell, and the
  front end; the ring's own cells carry none. A bench that draws prints how
  many devices its decks hold a draw on, checked against the deck's own
  flattening (a device there with no draw fails).

## Bias
- One `bias` cell in the lane mirrors `iref` (100 uA, from outside the IP)
  into a diode of eleven unit cells (`nmos_lvt l=20n nfin=1`, each on its
  own 1.1k source resistor); their gate is `vbn`. vbn moves by the mean of
  the eleven cells' draws (12 mV / sqrt 11 sigma); one 10-fin diode moved
  every tail of the IP by its one draw.
- Every tail in the IP is an `nmos_lvt l=20n` with its gate on `vbn`:
  `nfin=n` gives about `n * 10 uA` (each cell states the current it measured
  at its own Vds).

## Signal levels
- CML: output high near vdd, single-ended swing 0.3 to 0.45 V (0.35 V
  design target at typical), common mode about vdd - swing/2. A CML latch on
  this kit needs 0.3 V of swing at its clock and data.
- CMOS code bits (band3..0, os5..0, cs5..0, cal, fll_en, pll_en): 0 or vdd,
  MSB first in port order. A cell that needs a complement makes it inside.
- Pads: the bench transmitter holds the common mode at 0.55 V (so the CTLE tails keep saturation); `term` is two
  50 ohm legs to a decoupled centre tap, so the CTLE sees that common mode.

## Loop signs
- Loop voltage: vctrl = v(vc_p) - v(vc_n), its common mode held by the
  charge pump's CMFB at about vdd/2. Ring frequency rises with vctrl.
- `up` raises vctrl (raises frequency), `dn` lowers it: the quadricorrelator
  gives up when the ring is slower than the data; the Hogge detector's `err`
  drives up and `ref` drives dn.
- The half-rate Hogge detector's err pulses are 0.5 UI wide at lock and its
  ref pulses 1 UI, so the PLL's pump weights err twice ref (cp parameters).
- I is the ring's 0-degree tap, Q its 90-degree tap; Q lags I by 90 degrees.
  Latches are transparent while ck_p is high.

## Simulation
- `set num_threads=1`, one ngspice a core, time step and its maximum 1 ps (config/system.toml tstep_s; docs/notes/lane-time-step.md), fixed seeds.
- Every simulator process (ngspice, Icarus, the flow) starts inside a slot of `benches/slots.py`: at most 8 at once on the machine, whatever runs them. A bench's parts that need nothing of each other run side by side (`characterize.in_parallel`, `common.Pool`); each part's CPU is its own thread's and its simulators' (`common.thread_cpu_seconds`).
- Corners, models and temperature come from signoff's header (or from
  `benches/common.py` when a bench runs on its own), never from a deck.
