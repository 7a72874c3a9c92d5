// Self-checking bench of ridge_counter on the latch model's streams (Icarus, iverilog -g2012).
//
//   vvp tb_counter_streams.vvp +index=FOLDER/index.txt
//
// index.txt (written by ridge/counter_streams.py) lists one case file a line and ends 'end N'.
// A case file holds one line a rising edge, 'start obs done count': the inputs set up before the
// edge and the outputs expected after it; '#' lines are comments; the last line is 'end EDGES'.
// Before each case the counter is reset (and its outputs checked to be 0 while in reset).
// START changes 20 ns after a rising edge (a rising-edge register of the macro drives it); OBS
// changes 20 ns after a falling edge (the macro's falling-edge flip-flop), so the counter samples
// it half a period later. The outputs are checked 1 ns after each rising edge.
//
// Prints 'failures = N': edges whose done or count differ from the expected, outputs not 0 in
// reset, and any case or index that is missing, garbled or truncated. No figure if the index
// can't be opened.
`timescale 1ns / 1ps

module tb_counter_streams;

    localparam real PERIOD = 400.0;     // 2.5 MHz
    localparam int  SHOW = 10;          // mismatches printed in full

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        obs = 1'b0;
    logic [12:0] count;
    logic        done;

    ridge_counter dut (.clk(clk), .rst_n(rst_n), .start(start), .obs(obs), .count(count), .done(done));

    always #(PERIOD / 2) clk = ~clk;

    integer failures = 0;
    integer edges_all = 0;
    integer windows = 0;
    integer cases = 0;

    reg [8*1024-1:0] index_path, case_path, tok;

    task automatic fail(input [8*200-1:0] what);
        if (failures < SHOW) $display("FAIL %0s", what);
        failures = failures + 1;
    endtask

    // Reset asynchronously in mid-cycle, check the outputs in reset, release before a rising
    // edge with start low; returns just after that edge.
    task automatic reset_dut;
        @(posedge clk);
        #130 rst_n = 1'b0;
        start = 1'b0;
        obs = 1'b0;
        #1 if (count !== 13'd0 || done !== 1'b0) fail("outputs not 0 in reset");
        @(negedge clk);
        #50 rst_n = 1'b1;
        @(posedge clk);
    endtask

    task automatic run_case(input [8*1024-1:0] path);
        integer fd, n, s, o, d, c, edges, prev_done, declared;
        bit stop;
        reg [8*8-1:0] t;                                     // a token of a line
        reg [8*1024-1:0] rest;
        reg [8*200-1:0] msg;
        fd = $fopen(path, "r");
        if (fd == 0) begin
            $sformat(msg, "case file %0s can't be opened", path);
            fail(msg);
            return;
        end
        reset_dut();
        edges = 0;
        prev_done = 0;
        stop = 0;
        while (!stop) begin
            n = $fscanf(fd, "%s", t);
            if (n != 1) begin
                $sformat(msg, "%0s: ends without 'end' after %0d edges", path, edges);
                fail(msg);
                stop = 1;
            end else if (t == "#") begin
                n = $fgets(rest, fd);                        // the rest of a comment
            end else if (t == "end") begin
                if ($fscanf(fd, "%d", declared) != 1) declared = -1;
                stop = 1;
                if (declared != edges) begin
                    $sformat(msg, "%0s: 'end' declares %0d edges, %0d read", path, declared, edges);
                    fail(msg);
                end
            end else begin
                if (t == "0") s = 0;
                else if (t == "1") s = 1;
                else s = -1;
                n = $fscanf(fd, "%d %d %d", o, d, c);
                if (s < 0 || n != 3 || o < 0 || o > 1 || d < 0 || d > 1 || c < 0 || c > 4096) begin
                    $sformat(msg, "%0s: garbled line after %0d edges", path, edges);
                    fail(msg);
                    stop = 1;
                end else begin
                    #20 start = s[0];
                    @(negedge clk);
                    #20 obs = o[0];
                    @(posedge clk);
                    #1;
                    if (done !== d[0] || count !== c[12:0]) begin
                        $sformat(msg, "%0s edge %0d: start %0d obs %0d -> done %b count %0d, expected %0d %0d",
                                 path, edges, s, o, done, count, d, c);
                        fail(msg);
                    end
                    if (d == 1 && prev_done == 0) windows = windows + 1;
                    prev_done = d;
                    edges = edges + 1;
                end
            end
        end
        $fclose(fd);
        edges_all = edges_all + edges;
        cases = cases + 1;
    endtask

    initial begin : main
        integer fi, n, declared;
        bit stop;
        reg [8*200-1:0] msg;
        if (!$value$plusargs("index=%s", index_path)) begin
            $fatal(1, "no +index=FILE given");
        end
        fi = $fopen(index_path, "r");
        if (fi == 0) begin
            $fatal(1, "index %0s can't be opened", index_path);
        end
        stop = 0;
        while (!stop) begin
            n = $fscanf(fi, "%s", tok);
            if (n != 1) begin
                fail("index ends without 'end'");
                stop = 1;
            end else if (tok == "#") begin
                n = $fgets(tok, fi);
            end else if (tok == "end") begin
                stop = 1;
                if ($fscanf(fi, "%d", declared) != 1 || declared != cases) begin
                    $sformat(msg, "index declares %0d cases, %0d run", declared, cases);
                    fail(msg);
                end
            end else begin
                case_path = tok;
                run_case(case_path);
            end
        end
        if (cases == 0) fail("no case run");
        $display("%0d cases, %0d edges, %0d windows completed", cases, edges_all, windows);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
