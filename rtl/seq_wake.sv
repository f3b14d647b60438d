// seq_wake: wake-up sequencer of the Tunella macro (always-on domain).
//
// Clocked by CK1·EN·clk_en through a plain AND gate outside this block. Holds
// the filter's integrators in reset (rst_int = 1) and READY low until the
// reference reports bias_ok, then releases rst_int after N1 clock cycles and
// raises ready after N2 cycles, both counted from the synchroniser release.
// Then it stops its own clock: clk_en falls half a period after ready rises,
// while the clock is low, and nothing here needs the clock until the next
// reset (the counter has saturated; the reset is asynchronous). Losing EN or
// bias_ok (reference lost, or clock stopped and the reference with it)
// returns everything to reset at once, without a clock, and raises clk_en.
`timescale 1ns/1ps

module seq_wake #(
    // The tails settle within 1 % 9 to 12 us after the release and the output's
    // common mode within 10 mV at about 12 us (the wakeup bench), but on a supply
    // ramp with EN tied high they follow VDDA until the ramp ends: over a 50 us
    // ramp (the ramp bench) the release comes at 28 us (fast_hot) to 44.5 us
    // (slow_cold), the tails settle at 52 to 52.5 us, and READY 16 us after the
    // release rose before them at fast_hot and tt (docs/failures.md). READY at
    // 28 us rises near 56 us at fast_hot, 3.5 us after the tails settle.
    parameter int N1 = 16,  // cycles from release to rst_int falling (8 us)
    parameter int N2 = 56   // cycles from release to ready rising (28 us)
) (
    input  logic clk,       // CK1·EN·clk_en from the macro's AND gate
    input  logic en,        // enable pin, asynchronous to clk
    input  logic bias_ok,   // start-up detector output, isolated with EN outside
    output logic rst_int,   // 1: integrators held in reset
    output logic ready,     // 1: filter settled and usable
    output logic clk_en     // 0: stop this block's clock (third input of the AND)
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

    // Clock stop: a flop on the falling clock edge takes ready_q in, so that
    // clk_en falls only while the clock is low, half a period after READY
    // rises, and the AND gate outside cuts no clock pulse short. The reset
    // clears it with the others, so clk_en is 1 whenever the block is in
    // reset, and the clock runs again for the next count (it rises while the
    // flops are held in reset, so a runt pulse then is harmless). Its D input
    // equals its reset value for N2 cycles after the release: the release may
    // come near a falling edge.
    logic stop_q;
    always_ff @(negedge clk or negedge arst_n)
        if (!arst_n) stop_q <= 1'b0;
        else         stop_q <= ready_q;

    assign rst_int = rst_q;
    assign ready   = ready_q;
    assign clk_en  = !stop_q;

endmodule
