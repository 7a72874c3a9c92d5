// Reset test of ridge_counter (Icarus, iverilog -g2012).
//
// The counter starts from unknown state (every register X, inputs X), and later from random states
// reached by random START and OBS (fixed seed), some with OBS unknown inside a window. In each trial
// rst_n falls in mid-cycle, with the clock running or stopped, and the bench checks every output
// bit (count[12:0], done):
//   - 1 ns after rst_n falls and at every clock edge while rst_n is low, with START and OBS X or random;
//   - after each of 8 rising edges once rst_n is released with START low and OBS X or random.
// Prints 'unknown_outputs = N' (output bits seen x or z, over all checks) and
// 'reset_value_errors = N' (known output bits that are not 0 where the reset leaves them 0).
`timescale 1ns / 1ps

module tb_counter_reset;

    localparam real PERIOD = 400.0;
    localparam int  TRIALS = 40;

    logic        clk = 1'b0;
    logic        clk_on = 1'b1;
    logic        rst_n = 1'bx;
    logic        start = 1'bx;
    logic        obs = 1'bx;
    logic [12:0] count;
    logic        done;
    integer      seed = 7411;

    ridge_counter dut (.clk(clk), .rst_n(rst_n), .start(start), .obs(obs), .count(count), .done(done));

    always #(PERIOD / 2) if (clk_on) clk = ~clk;

    integer unknown = 0;
    integer wrong = 0;
    integer checks = 0;
    integer seen_done = 0, seen_count = 0, seen_x = 0;   // states met just before the resets

    task automatic check_zero;
        logic [13:0] o;
        o = {done, count};
        for (int i = 0; i < 14; i++) begin
            if (o[i] === 1'bx || o[i] === 1'bz) unknown = unknown + 1;
            else if (o[i] !== 1'b0) wrong = wrong + 1;
        end
        checks = checks + 1;
    endtask

    // OBS is X in a quarter of the edges and random otherwise.
    function automatic logic rand_obs;
        integer r;
        r = $random(seed);
        rand_obs = (r[1:0] == 2'b00) ? 1'bx : r[2];
    endfunction

    task automatic reset_and_check(input bit stop_clock);
        // assert in mid-cycle, away from the edges
        @(posedge clk);
        #130;
        if (stop_clock) clk_on = 1'b0;
        rst_n = 1'b0;
        #1 check_zero();
        // while in reset: inputs unknown or random; check after each edge (or each 200 ns if stopped)
        for (int k = 0; k < 4; k++) begin
            start = (k % 2) ? 1'bx : $random(seed);
            obs = rand_obs();
            if (clk_on) @(posedge clk);
            else #(PERIOD / 2);
            #1 check_zero();
        end
        clk_on = 1'b1;
        // release before a rising edge with START low
        if (!clk) @(posedge clk);
        @(negedge clk);
        start = 1'b0;
        #50 rst_n = 1'b1;
        for (int k = 0; k < 8; k++) begin
            @(negedge clk);
            #20 obs = rand_obs();
            @(posedge clk);
            #1 check_zero();
        end
    endtask

    initial begin
        // power-up: every register and input unknown, a few clock edges
        repeat (3) @(posedge clk);
        reset_and_check(1'b0);
        for (int t = 0; t < TRIALS; t++) begin
            integer n, r;
            // reach a random state: random START (on the first edge and 1 in 4,096 after it) and OBS; in odd trials OBS is
            // sometimes X, so count itself may be X before the reset
            r = $random(seed);
            n = 1 + (r & 32'h1fff);                          // 1..8192 edges
            for (int k = 0; k < n; k++) begin
                @(negedge clk);
                #20 obs = (t % 2) ? rand_obs() : $random(seed);
                @(posedge clk);
                #20 start = (($random(seed) & 32'hfff) == 0) || k == 0;
            end
            if (done === 1'b1) seen_done = seen_done + 1;
            if (^count === 1'bx) seen_x = seen_x + 1;
            else if (count != 0) seen_count = seen_count + 1;
            reset_and_check(t % 3 == 2);                     // every third trial with the clock stopped
        end
        $display("%0d checks of 14 output bits in %0d trials; before the resets: done high %0d, count known and not 0 %0d, count unknown %0d",
                 checks, TRIALS + 1, seen_done, seen_count, seen_x + 1);
        $display("unknown_outputs = %0d", unknown);
        $display("reset_value_errors = %0d", wrong);
        $finish;
    end

endmodule
