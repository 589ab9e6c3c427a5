# hold: fast seed 2 at vctrl -0.2 V, an operating point no retry holds

Seen: `python3 -m benches.hold --corner fast --seeds 3` (schematic, the
tree of commit d22a7d4, USLOCK_JOBS=2) stopped at seed 2: `hold seed02:
the servo held -0.1727 V for -0.2000 V` (841 CPU s). The nominal circuit
and seeds 0 and 1 had run; the same command at tt and slow ran to its end
(1,007 and 1,557 CPU s; cp.sp's header holds their figures).

Cause (read from the run's logs, seed02/op_00): the first operating point
at vctrl -0.2 V solved, but its ac (the loop nodes' capacitance) failed
with "Timestep too small ... trouble with node iref"; pump.run_with_retry
then solved the deck again with the 1e11 ohm shunt, which converged on
v(vc_p) 0.2578 V and v(vc_n) 0.4305 V, 27 mV of vctrl short of the servo's
target, and the bench took that point as it came.

Change: an operating point of the drift (one with its ac) that a retry
leaves more than HELD_TOL_V (1 mV) off its vctrl now goes on to the bench's
continuation from (0, vdd/2) (benches/hold.py run_points), as a point that
does not converge does; the common-mode search's points read only the
servo current's sign and are taken as before. Rerun the same way: the
continuation's transient failed as well ("Error: Trans..."), and the bench
stopped there (955 CPU s).

Left: the fast corner's hold figures in cp.sp's header are not given (the
model bench's own hold drift, at the lane's seed, runs in every CI run and
was met there). On the pending list as hold.fast_seed2_op; not traced
further.
