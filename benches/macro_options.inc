* Simulator settings of the whole-macro benches
* At reltol=1e-3 the function bench read 96 errors from cells that flipped in accepted steps, so 1e-4 stays.
* xtrtol sets trtol for the benches with the FSM's XSPICE bridges. At 14 a retention run took 27% fewer Newton
* iterations than at 7 with the same figures; at 30 the read pass stopped with "timestep too small".
* pivrel=1e-4: at the default 1e-3, KLU with the string's rhigh units took 20 iterations a point and cut
* the step by eight every few points after each CODE step; a 12 to 11 step ran past 12 CPU-minutes, 3 with this.
.option reltol=1e-4 trtol=14 itl4=10 noopiter xtrtol=14 pivrel=1e-4
