# frontend: CTLE input common mode

Seen: with the pads at 0.45 V (config [tx] vcm_v), an nmos_lvt pair carrying
~140 uA a side needs Vgs ~0.33-0.34 V (schematic, dc sweep of nmos_lvt
nfin=10 at tt, build/runs/frontend/char2.log), leaving the CTLE tails
(gate vbn) ~0.1 V of Vds: in triode (8 uA/fin at 0.12 V, less at slow).
Cause: DC-coupled pads set the CTLE gate voltage; an NMOS-input stage with
NMOS tails needs Vgs + tail Vds ~0.55 V.
Fix: vcm_v = 0.55 V in config/system.toml. Measured (schematic,
`python3 -m benches.frontend --corner tt --only op`): CTLE sources at 0.256 V,
tails 138 uA each; pad high at 0.625 V stays below vdd = 0.665 V at slow.
