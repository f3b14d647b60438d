// seq_reset_tb: reset test of seq_wake in Icarus, on the RTL or on the gate netlist.
//
//   iverilog -g2012 -s seq_reset_tb benches/seq_reset_tb.sv rtl/seq_wake.sv
//   iverilog -g2012 -s seq_reset_tb benches/seq_reset_tb.sv build/seq_wake_gates.v \
//       <kit>/sg13g2_udp.v <kit>/sg13g2_stdcell.v
//   vvp -n SIM.vvp +scenario=NAME        (NAME: en_low, bias_low, bias_high)
//
// benches/seq_reset.tcl runs every scenario on both views. Each run starts from power-up,
// with every flop unknown (X), as the block powers up behind the header. The clock is
// CK1.EN.CLK_EN, as the macro's always-on AND gate makes it: CK1 at 2 MHz, high 230 ns of
// 500, and seq_wake's own clk_en, which stops the clock once READY is high.
//
// Scenarios:
//   en_low     EN low from power-up, BIAS_OK unknown (the core is unpowered): the reset
//              holds from the first instant. EN rises (BIAS_OK low while the reference
//              starts), BIAS_OK rises, the count runs to READY; EN falls with CK1 high
//              and BIAS_OK goes unknown; EN rises again with CK1 high (a runt clock
//              edge during the reset), and the count runs again. EN falls while READY
//              is high and the clock stopped: the reset must restart the clock.
//   bias_low   EN high and BIAS_OK low from power-up: the reset holds from the first
//              instant; BIAS_OK rises, the count runs; BIAS_OK falls (reference lost)
//              with CK1 high, READY high and the clock stopped (clk_en rises while CK1 is
//              high: a runt pulse in reset) and rises again, and the count runs again.
//   bias_high  EN and BIAS_OK high from power-up: no reset is applied, and the outputs are
//              not judged until BIAS_OK first falls, 0.5 ns after which the reset must
//              have cleared every unknown flop; then BIAS_OK rises, as in bias_low. With
//              constant inputs and no reset, a gate netlist's unknown state can only get
//              more known, never count, so the sequence needs that first reset (the RTL's
//              `if (run)` reads an unknown run as 0 and shows a count nonetheless). The
//              run prints, as a note, since when the outputs have been known.
//
// Checks, from the point where the reset must have taken hold (hold_ns):
//   - any unknown (X or Z) on RST_INT or READY, at any instant, is a failure (an event
//     monitor, so zero-delay glitches count too);
//   - once a reset has been applied (arst_n = EN & BIAS_OK known low), the outputs are
//     compared just before every CK1 rising edge and 1 ns after every change of EN or
//     BIAS_OK with a reference: in reset RST_INT = 1, READY = 0 and CLK_EN = 1; e edges of
//     CK1.EN after arst_n rises, RST_INT = (e < N1 + 2) and READY = (e >= N2 + 2) (the
//     synchroniser's two stages, then N1 and N2 counts), CLK_EN = 0 from the first CK1
//     falling edge after READY's edge, and the gated clock has had min(e, N2 + 2) rising
//     edges: it stops after READY's and holds still while READY is high (a wrong count
//     of the gated clock fails once until the next reset);
//   - no runt pulse: every pulse of the gated clock that rises and falls with arst_n high
//     throughout lasts the CK1 high time (a pulse that starts or ends in reset is harmless:
//     the flops are held then).
// Output: one line "seq_reset_tb: scenario=NAME checks=C failures=F done" at the end, and
// one "seq_reset_tb: FAIL t=... ..." line for each of the first 20 failures.
`timescale 1ns/1ps

module seq_reset_tb;

    // The counts of rtl/seq_wake.sv (N1 = 16, N2 = 56); the gate netlist has them built in.
    localparam int N1 = 16;
    localparam int N2 = 56;
    localparam int SYNC = 2;               // synchroniser stages before the count runs
    localparam real T_CK = 500.0;          // CK1 period, ns
    localparam real T_RISE = 10.0;         // first CK1 rising edge, ns
    localparam real T_HIGH = 230.0;        // CK1 high time, ns

    logic ck1 = 1'b0;
    logic en, bias_ok;
    wire  rst_int, ready, clk_en;
    wire  clk_run = ck1 & en;              // the clock before seq_wake's own stop
    wire  clk = ck1 & en & clk_en;         // the macro's clock gate (sg13g2_and3_1)

    seq_wake dut (.clk(clk), .en(en), .bias_ok(bias_ok), .rst_int(rst_int), .ready(ready),
                  .clk_en(clk_en));

    // CK1: rising at T_RISE + k*T_CK, falling T_HIGH later.
    initial begin
        #(T_RISE);
        forever begin
            ck1 = 1'b1;
            #(T_HIGH) ck1 = 1'b0;
            #(T_CK - T_HIGH);
        end
    end

    string scenario;
    real hold_ns = 1.0e30;                 // unknown outputs fail from here on
    int  checks = 0;
    int  failures = 0;

    task automatic fail(input string what);
        failures++;
        if (failures <= 20)
            $display("seq_reset_tb: FAIL t=%0.1f ns %s (rst_int=%b ready=%b clk_en=%b en=%b bias_ok=%b)",
                     $realtime, what, rst_int, ready, clk_en, en, bias_ok);
    endtask

    // ---- Reference: edges since the asynchronous reset was released. ----
    wire arst_n = en & bias_ok;
    bit  ref_valid = 1'b0;                 // a reset has been applied (arst_n known low)
    int  edges = 0;                        // rising edges of CK1.EN
    int  gedges = 0;                       // rising edges of the gated clock
    bit  stopped = 1'b0;                   // a CK1 falling edge has come after READY's edge
    bit  gate_failed = 1'b0;               // the gated clock's count failed since the reset

    always @(arst_n or ref_valid)
        if (arst_n === 1'b0) begin
            ref_valid = 1'b1;
            edges = 0;
            gedges = 0;
            stopped = 1'b0;
            gate_failed = 1'b0;
        end

    always @(posedge clk_run)
        if (ref_valid && arst_n === 1'b1) edges++;
    always @(posedge clk)
        if (ref_valid && arst_n === 1'b1) gedges++;
    always @(negedge ck1)
        if (ref_valid && arst_n === 1'b1 && edges >= N2 + SYNC) stopped = 1'b1;

    // Pulses of the gated clock: one that rises and falls with arst_n high all through
    // must last the CK1 high time.
    real t_up = 0.0;
    bit  live = 1'b0;
    always @(posedge clk) begin
        t_up = $realtime;
        live = (arst_n === 1'b1);
    end
    always @(arst_n)
        if (arst_n !== 1'b1) live = 1'b0;
    always @(negedge clk)
        if ($realtime >= hold_ns && live && arst_n === 1'b1) begin
            checks++;
            if ($realtime - t_up < T_HIGH - 0.001)
                fail($sformatf("runt clock pulse of %0.1f ns (CK1 high %0.1f ns)",
                               $realtime - t_up, T_HIGH));
        end

    task automatic compare(input string where);
        logic rst_exp, ready_exp, en_exp;
        int   g_exp;
        checks++;
        if (arst_n === 1'b0) begin
            rst_exp = 1'b1;
            ready_exp = 1'b0;
            en_exp = 1'b1;
            g_exp = 0;
        end else if (arst_n === 1'b1) begin
            rst_exp = (edges < N1 + SYNC);
            ready_exp = (edges >= N2 + SYNC);
            en_exp = !stopped;
            g_exp = (edges < N2 + SYNC) ? edges : N2 + SYNC;
        end else begin
            fail({where, ": reset input unknown while judged"});
            return;
        end
        if (rst_int !== rst_exp || ready !== ready_exp || clk_en !== en_exp)
            fail($sformatf("%s: expected rst_int=%b ready=%b clk_en=%b after %0d edges",
                           where, rst_exp, ready_exp, en_exp, edges));
        // (a wrong count of the gated clock stays wrong until the next reset: one failure)
        if (gedges != g_exp && !gate_failed) begin
            gate_failed = 1'b1;
            fail($sformatf("%s: the gated clock rose %0d times after %0d edges, not %0d",
                           where, gedges, edges, g_exp));
        end
    endtask

    // ---- Checks. ----
    // Any unknown output after the hold point, at any instant.
    always @(rst_int or ready or clk_en)
        if ($realtime >= hold_ns && ($isunknown(rst_int) || $isunknown(ready) || $isunknown(clk_en)))
            fail("unknown output");

    // At the hold point itself, the outputs must already be known.
    task automatic arm(input real t);
        hold_ns = t;
        #(t - $realtime);
        checks++;
        if ($isunknown(rst_int) || $isunknown(ready) || $isunknown(clk_en))
            fail("unknown output at the hold point");
    endtask

    // Just before every CK1 rising edge: known, and equal to the reference once valid.
    initial begin
        #(T_RISE - 1.0);
        forever begin
            if ($realtime >= hold_ns) begin
                if (ref_valid) compare("before edge");
                else begin
                    checks++;
                    if ($isunknown(rst_int) || $isunknown(ready) || $isunknown(clk_en))
                        fail("unknown before edge");
                end
            end
            #(T_CK);
        end
    end

    // 1 ns after every change of EN or BIAS_OK: the reset takes hold without a clock.
    always @(en or bias_ok)
        if ($realtime >= hold_ns) begin
            #1.0;
            if (ref_valid) compare("after input change");
        end

    // bias_high: since when, before the first reset, the outputs have been known (-1: not).
    real known_since = -1.0;
    initial #0.1 if (!$isunknown(rst_int) && !$isunknown(ready) && known_since < 0.0)
        known_since = 0.0;
    always @(rst_int or ready)
        if ($isunknown(rst_int) || $isunknown(ready)) known_since = -1.0;
        else if (known_since < 0.0) known_since = $realtime;

    task automatic note_known();
        if (known_since < 0.0)
            $display("seq_reset_tb: note: outputs still unknown at %0.1f ns, before the first reset",
                     $realtime);
        else
            $display("seq_reset_tb: note: outputs known from %0.1f ns, before the first reset",
                     known_since);
    endtask

    // Time of the k-th CK1 rising edge, plus an offset within its period.
    function automatic real at(input int k, input real off);
        return T_RISE + k * T_CK + off;
    endfunction

    task automatic till(input real t);
        if (t > $realtime) #(t - $realtime);
    endtask

    // A count to READY and a hold with the clock stopped: N2 + SYNC edges after the
    // release, plus 40.
    localparam int RUN = N2 + SYNC + 40;

    initial begin
        if (!$value$plusargs("scenario=%s", scenario)) begin
            $display("seq_reset_tb: ERROR no +scenario=NAME given");
            $finish;
        end
        if (scenario == "en_low") begin
            en = 1'b0;
            bias_ok = 1'bx;
            fork arm(0.5); join_none
            till(at(20, 300.0));            // EN rises with CK1 low; the core starts
            bias_ok = 1'b0;                 // (BIAS_OK first: arst_n never passes X)
            en = 1'b1;
            till(at(30, 350.0));            // the reference reports
            bias_ok = 1'b1;
            till(at(30 + RUN, 100.0));      // EN falls with CK1 high
            en = 1'b0;
            bias_ok = 1'bx;
            till(at(30 + RUN + 10, 50.0));  // EN rises with CK1 high: a runt edge
            bias_ok = 1'b0;
            en = 1'b1;
            till(at(30 + RUN + 20, 400.0));
            bias_ok = 1'b1;
            till(at(30 + 2 * RUN + 20, 0.0));
        end else if (scenario == "bias_low") begin
            en = 1'b1;
            bias_ok = 1'b0;
            fork arm(0.5); join_none
            till(at(10, 350.0));
            bias_ok = 1'b1;
            till(at(10 + RUN, 120.0));      // reference lost with CK1 high
            bias_ok = 1'b0;
            till(at(10 + RUN + 10, 300.0));
            bias_ok = 1'b1;
            till(at(10 + 2 * RUN + 10, 0.0));
        end else if (scenario == "bias_high") begin
            en = 1'b1;
            bias_ok = 1'b1;
            till(at(10 + RUN, 20.0));       // the first reset, just after a clock edge
            note_known();
            fork arm(at(10 + RUN, 20.5)); join_none
            bias_ok = 1'b0;
            till(at(10 + RUN + 10, 300.0));
            bias_ok = 1'b1;
            till(at(10 + 2 * RUN + 10, 0.0));
        end else begin
            $display("seq_reset_tb: ERROR unknown scenario %s", scenario);
            $finish;
        end
        #1.0;
        $display("seq_reset_tb: scenario=%s checks=%0d failures=%0d done", scenario, checks, failures);
        $finish;
    end

endmodule
