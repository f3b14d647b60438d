* seq_wake, behavioural view: rtl/seq_wake.sv run by Icarus Verilog inside
* ngspice through the XSPICE d_cosim model (ivlng). Same interface and pin
* order as the gate-level view (build/seq_wake_gates.spice).
* Needs build/seq_wake.vvp (make seq). $ROOT below is the project root: the
* sign-off tool substitutes it; a hand test substitutes it with sed.
* This view draws no supply current: for idle and supply currents use the
* gate-level view.

.subckt seq_wake VDD VSS CLK EN BIAS_OK RST_INT READY CLK_EN

* Input threshold at half the supply, whatever VDD is (1.08 to 1.32 V), as
* a CMOS input would switch. in_low = in_high leaves no unknown band, so an
* edge never passes through X (0->X->1 would clock the flops twice). In the
* macro VDD is the switched VDDA: 20 mV above half of it, inputs at 0 V read
* 0 while the block is unpowered (VDDA at 0 V), as a gate's would.
Bhalf vhalf VSS V = 0.5*V(VDD, VSS) + 0.02
ain [%vd(CLK vhalf) %vd(EN vhalf) %vd(BIAS_OK vhalf)] [d_clk d_en d_bias_ok] seq_in
.model seq_in adc_bridge (in_low=0 in_high=0 rise_delay=50p fall_delay=50p)

* The RTL. d_cosim takes the module's inputs, then its outputs, each in
* declaration order: (clk, en, bias_ok) and (rst_int, ready, clk_en). delay is the
* outputs' lag behind the clock edge or input that moves them: 20 ns, the
* benches' largest time step, so that d_cosim never has to cut a time step
* short to place an output (it cannot go back in time if ngspice then cuts
* that step again: 'time reversal', docs/failures.md). The gate-level flops
* take about 0.3 ns; 20 ns is 4 % of the 500 ns clock period, and clk_en, which
* falls on a falling clock edge, settles 250 ns before the next rising one.
adut [d_clk d_en d_bias_ok] [d_rst_int d_ready d_clk_en] seq_rtl
.model seq_rtl d_cosim (simulation="ivlng" sim_args=["$ROOT/build/seq_wake.vvp"]
+ delay=20n)

* Outputs: a 0/1 V level with 1 ns edges, scaled to the rails, behind
* 100 ohm (a strong output stage), so that they can drive transistor gates.
* d_cosim outputs read 0 until the RTL's first event arrives (delay + edge,
* 21 ns): RST_INT and CLK_EN are held at their reset levels for the first 25 ns,
* so that they are high at the operating point, as in the gate-level view.
aout [d_rst_int d_ready d_clk_en] [l_rst_int l_ready l_clk_en] seq_out
.model seq_out dac_bridge (out_low=0 out_high=1 out_undef=0.5 t_rise=1n t_fall=1n)
Brst  rst_int_s VSS V = (time < 25n ? 1 : V(l_rst_int)) * V(VDD, VSS)
Brdy  ready_s   VSS V = V(l_ready)   * V(VDD, VSS)
Bcke  clk_en_s  VSS V = (time < 25n ? 1 : V(l_clk_en)) * V(VDD, VSS)
Rrst  rst_int_s RST_INT 100
Rrdy  ready_s   READY   100
Rcke  clk_en_s  CLK_EN  100

.ends seq_wake
