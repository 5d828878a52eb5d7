* Simulator settings of the whole-macro benches
* At reltol=1e-3 the function bench read 96 errors from cells that flipped in accepted steps, so 1e-4 stays.
* xtrtol keeps trtol at 7 for the benches with the FSM's XSPICE bridges.
* pivrel=1e-4: at the default 1e-3, KLU with the string's rhigh units took 20 iterations a point and cut
* the step by eight every few points after each CODE step; a 12 to 11 step ran past 12 CPU-minutes, 3 with this.
.option reltol=1e-4 trtol=7 itl4=10 noopiter xtrtol=7 pivrel=1e-4
