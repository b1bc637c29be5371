// lane_ctrl outputs known after reset
`timescale 1ps / 1ps

module lane_ctrl_reset_tb;

    parameter int LATENCY = 1;
    parameter int ERROR_BITS = 8;
    parameter int SEED = 7;
    parameter int CYCLES = 5000;

    localparam int PERIOD_PS = 2500;
    localparam int MAX_REPORTS = 20;
    localparam int OUTPUT_BITS = 19 + ERROR_BITS;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic trim_shift, trim_sdi, trim_update, tx_start, rx_start;
    logic [1:0] rx_bits;
    logic [OUTPUT_BITS-1:0] outputs;

    int seed = SEED;
    longint checks = 0;
    longint failures = 0;
    longint cycles = 0;

    always #(PERIOD_PS / 2) clk = ~clk;

    lane_ctrl #(.LATENCY(LATENCY), .ERROR_BITS(ERROR_BITS)) dut (
        .clk, .rst_n, .trim_shift, .trim_sdi, .trim_update,
        .trim_sdo(outputs[0]), .trim_load_error(outputs[1]), .tm(outputs[2]), .s1(outputs[3]),
        .b1(outputs[7:4]), .s2(outputs[8]), .b2(outputs[12:9]), .tx_start, .tx_bits(outputs[14:13]),
        .tx_active(outputs[15]), .tx_done(outputs[16]), .rx_start, .rx_bits, .rx_active(outputs[17]),
        .frame_done(outputs[18]), .error_count(outputs[OUTPUT_BITS-1:19])
    );

    function automatic int unsigned draw(input int unsigned range);
        return $unsigned($random(seed)) % range;
    endfunction

    task automatic randomize_inputs();
        trim_shift = draw(2);
        trim_sdi = draw(2);
        trim_update = draw(8) == 0;
        tx_start = draw(60) == 0;
        rx_start = draw(60) == 0;
        rx_bits = 2'(draw(4));
    endtask

    // Check every output for x or z
    task automatic check_known(input string when);
        checks++;
        if ($isunknown(outputs)) begin
            failures++;
            if (failures <= MAX_REPORTS)
                $display("FAIL at %0t ps (%s): outputs %b", $time, when, outputs);
        end
    endtask

    // Check just after each edge and in the middle of each phase
    task automatic run_cycle();
        @(posedge clk);
        #1 check_known("after the rising edge");
        #(PERIOD_PS / 4 - 1) check_known("clk high");
        randomize_inputs();
        @(negedge clk);
        #(PERIOD_PS / 4) check_known("clk low");
        cycles++;
    endtask

    initial begin
        $display("lane_ctrl_reset_tb: latency %0d, %0d-bit count, seed %0d", LATENCY, ERROR_BITS, SEED);
        randomize_inputs();

        // Run a few cycles with unknown state, then assert reset between edges
        repeat (3) @(posedge clk);
        checks++;
        if (!$isunknown(outputs)) begin
            failures++;
            $display("FAIL: outputs known before the first reset, so the check could not see an unknown");
        end
        #(PERIOD_PS / 3);
        rst_n = 1'b0;
        #1 check_known("reset asserted");
        repeat (3) run_cycle();

        $display("random inputs: %0d cycles", CYCLES);
        @(negedge clk);
        #(PERIOD_PS / 8) rst_n = 1'b1;
        for (int i = 0; i < CYCLES; i++) begin
            run_cycle();

            // Pulse reset now and then, released away from the rising edge
            if (draw(500) == 0) begin
                #1 rst_n = 1'b0;
                #1 check_known("reset pulse");
                #(PERIOD_PS / 8) rst_n = 1'b1;
            end
        end

        $display("SUMMARY lane_ctrl_reset_tb cycles %0d checks %0d failures %0d", cycles, checks, failures);
        $finish;
    end

endmodule
