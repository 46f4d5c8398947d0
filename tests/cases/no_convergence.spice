Deck whose operating point has no solution
* ============================================================================
* no_convergence.spice  Operating point that cannot converge
* ============================================================================

* The source pushes more current out of node a the higher a rises, so no DC
* solution exists. Stepping and the transient fallback are cut short.
R1 a 0 1k
B1 a 0 I = -1e-3 * exp(40 * v(a))
.option gminsteps=0 srcsteps=0 itl1=5 noopiter

.control
set num_threads=1
set no_optran
op
write no_convergence.raw
.endc
.end
