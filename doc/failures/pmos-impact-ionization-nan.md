# NaN from the hv PMOS model stops the modulator

What failed: the modulator deck at tt stopped with "Timestep too small ... trouble with node
vdd" at 203 ns (`signoff sim signoff/rontemp.toml modulator --corner tt`, method=gear,
reltol=1e-4, `tran 1n`). Copies of the same run with the default reltol and a 5 ns step cap
stopped within the first evaluation, 15.3 ns after the first rising edge. The whole-circuit
decks stop in the same way every few tens of clocks.

Cause: a NaN in the solution, not a step that needs more iterations. With `set ngdebug` the run
prints "non-convergence, node vdd is nan" before the stop, and every node then fails the
convergence test together, which is why the node named in the message moves with the netlist
order. The NaN comes from the kit's sg13_hv_pmos model, in its impact-ionisation branch. These
scratch runs, all of the modulator deck at tt with the default reltol and a 5 ns cap, located it:

| change, made to a scratch copy only | result over 2 us |
|---|---|
| none | stop at 15.3 ns to 323 ns, by variant |
| rppd replaced by plain resistors, cmim by plain capacitors | stop at 11.1 ns |
| swimpact = 0 for the hv NMOS only | stop at 702 ns |
| swimpact = 0 for the hv PMOS only | clean (also clean over 6 us with every device) |
| swimpact = 0 for the PMOS of the comparator and the feedback switch | clean |
| swimpact = 0 for the PMOS of the comparator only | stop at 15.8 ns |
| swimpact = 0 for every PMOS of both cells except the evaluation detector's chain | stop at 15.3 ns |
| the same, with XMeval1p also at swimpact = 0 | clean |

XMeval1p is a minimum-length PMOS (0.6/0.4 um) that turns on against the full 3.3 V while its
gate falls slowly from the evaluation detector. A DC scan of the same device over every Vgs and
Vds in 10 mV and 1 mV steps gives no NaN, so the NaN appears only along a transient path. The
kit's model is not changed in the project; the circuit has to keep its PMOS out of the way.

Fix: not complete. What is known to lower the hazard is to drive every PMOS with sharp gate edges,
so that few timepoints fall where a PMOS carries current with most of the supply across it, and
to avoid minimum-length PMOS after slow nodes.
