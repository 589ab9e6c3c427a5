# lane: operating point failed at the fast corner ("trouble with node iref")

Seen (schematic, `python3 -m benches.lane --corner fast`): the front run's
operating point stopped with "trouble with node iref"; tt and slow solved.
Cause: in the bench, iref was fed by an ideal current source and loaded only
by the bias cell's diode through a gate path, so in the op's gmin and source
stepping the node had no conductance of its own to vdd or ground.
Fix (in the bench, benches/lane.py): the reference carries its Norton output
resistance, 1 Mohm from vdd to iref, as a real reference would (a 100 uA
mirror output of ~1 Mohm). It adds (vdd - v(iref)) / 1 Mohm, ~0.3 uA (0.3 %)
of the reference, at tt.
