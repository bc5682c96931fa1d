* sine25: coherent -0.5 dBFS sine near 25 MHz through core and logic
* =============================================================================
* sine25.sp     512 samples of 127 cycles (24.80 MHz) at 100 MS/s
* =============================================================================
.param tclk=10n
.param cycles=127
.model spanfold_logic d_cosim simulation="$ROOT/build/cosim/spanfold_cosim.so" delay=50p
.include bench/sine_body.spice

* The simulator's own time points are written, because a 1 ns grid moves a
* clock crossing by up to 0.45 ns. The stop time takes the read of the last
* sample (edge 591, read after edge 593) and no further clock edge.
.control
save v(vd) v(clk) v(code_a) v(done_a)
tran 1n 5.942u 0 1n
wrdata codes.dat v(vd) v(clk) v(code_a) v(done_a)
.endc
.end
