// seq_reset_tb: reset test of seq_wake in Icarus, on the RTL or on the gate netlist.
//
//   iverilog -g2012 -s seq_reset_tb benches/seq_reset_tb.sv rtl/seq_wake.sv
//   iverilog -g2012 -s seq_reset_tb benches/seq_reset_tb.sv build/seq_wake_gates.v \
//       <kit>/sg13g2_udp.v <kit>/sg13g2_stdcell.v
//   vvp -n SIM.vvp +scenario=NAME        (NAME: en_low, bias_low, bias_high)
//
// benches/seq_reset.tcl runs every scenario on both views. Each run starts from power-up,
// with every flop unknown (X), as the block powers up behind the header. The clock is
// CK1.EN, as the macro's always-on AND gate makes it: CK1 at 2 MHz, high 230 ns of 500.
//
// Scenarios:
//   en_low     EN low from power-up, BIAS_OK unknown (the core is unpowered): the reset
//              holds from the first instant. EN rises (BIAS_OK low while the reference
//              starts), BIAS_OK rises, the count runs to READY; EN falls with CK1 high
//              and BIAS_OK goes unknown; EN rises again with CK1 high (a runt clock
//              edge during the reset), and the count runs again.
//   bias_low   EN high and BIAS_OK low from power-up: the reset holds from the first
//              instant; BIAS_OK rises, the count runs; BIAS_OK falls (reference lost)
//              and rises again, and the count runs again.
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
//     BIAS_OK with a reference: in reset RST_INT = 1 and READY = 0; e clock edges after
//     arst_n rises, RST_INT = (e < N1 + 2) and READY = (e >= N2 + 2) (the synchroniser's
//     two stages, then N1 and N2 counts).
// Output: one line "seq_reset_tb: scenario=NAME checks=C failures=F done" at the end, and
// one "seq_reset_tb: FAIL t=... ..." line for each of the first 20 failures.
`timescale 1ns/1ps

module seq_reset_tb;

    // The plan's counts (architecture: N1 = 48, N2 = 64); the gate netlist has them built in.
    localparam int N1 = 48;
    localparam int N2 = 64;
    localparam int SYNC = 2;               // synchroniser stages before the count runs
    localparam real T_CK = 500.0;          // CK1 period, ns
    localparam real T_RISE = 10.0;         // first CK1 rising edge, ns
    localparam real T_HIGH = 230.0;        // CK1 high time, ns

    logic ck1 = 1'b0;
    logic en, bias_ok;
    wire  clk = ck1 & en;                  // the macro's clock gate
    wire  rst_int, ready;

    seq_wake dut (.clk(clk), .en(en), .bias_ok(bias_ok), .rst_int(rst_int), .ready(ready));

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
            $display("seq_reset_tb: FAIL t=%0.1f ns %s (rst_int=%b ready=%b en=%b bias_ok=%b)",
                     $realtime, what, rst_int, ready, en, bias_ok);
    endtask

    // ---- Reference: edges since the asynchronous reset was released. ----
    wire arst_n = en & bias_ok;
    bit  ref_valid = 1'b0;                 // a reset has been applied (arst_n known low)
    int  edges = 0;

    always @(arst_n or ref_valid)
        if (arst_n === 1'b0) begin
            ref_valid = 1'b1;
            edges = 0;
        end

    always @(posedge clk)
        if (ref_valid && arst_n === 1'b1) edges++;

    task automatic compare(input string where);
        logic rst_exp, ready_exp;
        checks++;
        if (arst_n === 1'b0) begin
            rst_exp = 1'b1;
            ready_exp = 1'b0;
        end else if (arst_n === 1'b1) begin
            rst_exp = (edges < N1 + SYNC);
            ready_exp = (edges >= N2 + SYNC);
        end else begin
            fail({where, ": reset input unknown while judged"});
            return;
        end
        if (rst_int !== rst_exp || ready !== ready_exp)
            fail($sformatf("%s: expected rst_int=%b ready=%b after %0d edges",
                           where, rst_exp, ready_exp, edges));
    endtask

    // ---- Checks. ----
    // Any unknown output after the hold point, at any instant.
    always @(rst_int or ready)
        if ($realtime >= hold_ns && ($isunknown(rst_int) || $isunknown(ready)))
            fail("unknown output");

    // At the hold point itself, the outputs must already be known.
    task automatic arm(input real t);
        hold_ns = t;
        #(t - $realtime);
        checks++;
        if ($isunknown(rst_int) || $isunknown(ready)) fail("unknown output at the hold point");
    endtask

    // Just before every CK1 rising edge: known, and equal to the reference once valid.
    initial begin
        #(T_RISE - 1.0);
        forever begin
            if ($realtime >= hold_ns) begin
                if (ref_valid) compare("before edge");
                else begin
                    checks++;
                    if ($isunknown(rst_int) || $isunknown(ready)) fail("unknown before edge");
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

    // A count to READY and some margin: N2 + SYNC edges after the release, plus 8.
    localparam int RUN = N2 + SYNC + 8;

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
