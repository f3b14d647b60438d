# The supply-ramp bench's recorded variants (benches/ramp_long.tcl; not part of CI, RV-15).
# Included by the project Makefile; paths from the project root. Each first runs the CI ramp
# bench through signoff at its corner, then its own deck; figures in build/ramp_*/figures.txt.
#   make ramp-routed  the 50 us ramp with seq_wake's routed netlist at transistor level, at
#                     slow_cold: the real flops' reset at low supply
#   make ramp-slow    a 1 ms ramp with seq_wake in d_cosim, at tt

.PHONY: ramp-routed ramp-slow
ramp-routed: deps netlist layout seq flow
	tclsh benches/ramp_long.tcl view=routed corner=slow_cold out=build/ramp_routed

ramp-slow: deps netlist layout seq
	tclsh benches/ramp_long.tcl view=cosim corner=tt tramp=1m tstop=1.02m out=build/ramp_slow
