// ridge_counter: counts the ones of OBS over a window of exactly 4,096 clocks after START.
//
// Core rail (1.08-1.32 V), standard cells of ihp-sg13g2, CLK at 2.5 MHz (400 ns).
//   rst_n  asynchronous, active low: count = 0, done = 0, no window open.
//   start  sampled high on a rising CLK edge: clears count and done and opens a window; the next
//          4,096 rising edges each add obs; at the 4,096th, done rises and count holds (0..4,096)
//          until the next start. A start inside a window restarts it; a start held high keeps it
//          at its first clock.
//   obs    launched by a flip-flop of the macro on the falling CLK edge, so it is sampled here on
//          the rising edge half a period (200 ns) after it changes.
`timescale 1ns / 1ps

module ridge_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        obs,
    output logic [12:0] count,
    output logic        done
);

    // Clocks left in the window count up from 0: 12 bits reach the 4,096th clock (4,095) and wrap
    // back to 0, so no separate clear is needed when the window ends.
    logic [11:0] ticks;
    // A window is open: set by start, cleared at its last clock. Kept apart from done so that the
    // state after reset (no window, done low) differs from a finished window (done high).
    logic        active;

    // 4,096 ones fill a window: count needs 13 bits, and never wraps because it adds at most one
    // a clock for 4,096 clocks.
    localparam logic [11:0] LAST = 12'd4095;

    // Every register is reset asynchronously, so the outputs are known as soon as rst_n falls,
    // whatever CLK, START and OBS are doing.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count  <= '0;
            done   <= 1'b0;
            active <= 1'b0;
            ticks  <= '0;
        end else if (start) begin
            // The start edge itself adds nothing: the window is the 4,096 edges after it.
            count  <= '0;
            done   <= 1'b0;
            active <= 1'b1;
            ticks  <= '0;
        end else if (active) begin
            count <= count + {12'd0, obs};
            ticks <= ticks + 12'd1;
            if (ticks == LAST) begin
                active <= 1'b0;
                done   <= 1'b1;
            end
        end
    end

endmodule
