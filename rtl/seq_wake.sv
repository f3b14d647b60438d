// seq_wake: wake-up sequencer of the Tunella macro (always-on domain).
//
// Clocked by CK1·EN through a plain AND gate outside this block. Holds the
// filter's integrators in reset (rst_int = 1) and READY low until the
// reference reports bias_ok, then releases rst_int after N1 clock cycles and
// raises ready after N2 cycles, both counted from the synchroniser release.
// Losing EN or bias_ok (reference lost, or clock stopped and the reference
// with it) returns everything to reset at once, without a clock.
`timescale 1ns/1ps

module seq_wake #(
    parameter int N1 = 48,  // cycles from release to rst_int falling
    parameter int N2 = 64   // cycles from release to ready rising
) (
    input  logic clk,       // CK1·EN from the macro's AND gate
    input  logic en,        // enable pin, asynchronous to clk
    input  logic bias_ok,   // start-up detector output, isolated with EN outside
    output logic rst_int,   // 1: integrators held in reset
    output logic ready      // 1: filter settled and usable
);

    // Counter width: it saturates at N2-1, the last value the outputs need.
    localparam int W = $clog2(N2);

    // Asynchronous reset, active low: EN off or the reference not up.
    logic arst_n;
    assign arst_n = en & bias_ok;

    // Two-flop synchroniser: asserts with arst_n at once, releases two clock
    // edges after arst_n rises, so that no counter flop sees its reset
    // removed near a clock edge while it is free to change.
    logic [1:0] sync;
    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) sync <= 2'b00;
        else         sync <= {sync[0], 1'b1};

    logic run;
    assign run = sync[1];

    // Saturating cycle counter. It clears synchronously whenever run is not
    // high (low, or unknown at power-up), so a random power-up state cannot
    // persist: every count starts from 0 at the release edge.
    logic [W-1:0] cnt;
    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n)                       cnt <= '0;
        else if (run) begin
            if (cnt != W'(N2 - 1))         cnt <= cnt + 1'b1;
        end else                           cnt <= '0;

    // Registered outputs, so that the counter's decode glitches never reach
    // the integrator switches. On the k-th edge after the release cnt holds
    // k-1 before the edge: rst_int falls on edge N1, ready rises on edge N2.
    logic rst_q, ready_q;
    always_ff @(posedge clk or negedge arst_n)
        if (!arst_n) begin
            rst_q   <= 1'b1;
            ready_q <= 1'b0;
        end else begin
            rst_q   <= !(run && cnt >= W'(N1 - 1));
            ready_q <=   run && cnt >= W'(N2 - 1);
        end

    assign rst_int = rst_q;
    assign ready   = ready_q;

endmodule
