* Simulator settings of the whole-macro benches
* At reltol=1e-3 the function bench read 96 errors from cells that flipped in accepted steps, so 1e-4 stays.
* xtrtol keeps trtol at 7 for the benches with the FSM's XSPICE bridges.
.option reltol=1e-4 trtol=7 itl4=10 noopiter xtrtol=7
