* Transient options of the decks that simulate the clocked reference (corner, hd3, spur,
* wakeup, clockstop, noise, stability, startup and supply_macro); pdown, supply_logic and
* supply_full (seq_wake's routed netlist as transistors) keep the run's options.
*
* The run's options (signoff/tunella.toml [spice]) are gear, reltol 1e-4 and chgtol 1e-15. With
* those a clock edge took about 80 time points and a corner deck about 500 s of one thread on
* the extracted core. reltol 1e-3: about 35 points an edge, 187 s at tt. chgtol 1e-14 as well:
* about 25 points an edge, 141 s, fc 99874.2 against 99872.1 Hz (both with five to seven other
* runs on the machine's 8 cores; docs/failures.md).
* With chgtol 1e-14 the corner deck stopped on 'timestep too small' at 1.60 us, when the step
* limit was 20 ns; the decks' transients therefore take a step limit of at most 10 ns, with
* which 230 starts of the 23 corner decks (supply moved by k x 1e-9) ran through.
.option reltol=1e-3 chgtol=1e-14
