// lane_ctrl against its model
`timescale 1ps / 1ps

module lane_ctrl_tb;

    parameter int LATENCY = 1;
    parameter int ERROR_BITS = 8;
    parameter int SEED = 1;
    parameter int RANDOM_CYCLES = 20000;

    localparam int PERIOD_PS = 2500;
    localparam int FRAME_CYCLES = 64;
    localparam int MAX_REPORTS = 20;

    // Every output of a lane, packed for comparison
    typedef struct packed {
        logic                  trim_sdo;
        logic                  trim_load_error;
        logic                  tm;
        logic                  s1;
        logic [3:0]            b1;
        logic                  s2;
        logic [3:0]            b2;
        logic [1:0]            tx_bits;
        logic                  tx_active;
        logic                  tx_done;
        logic                  rx_active;
        logic                  frame_done;
        logic [ERROR_BITS-1:0] error_count;
    } outputs_t;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic trim_shift = 1'b0;
    logic trim_sdi = 1'b0;
    logic trim_update = 1'b0;
    logic tx_start = 1'b0;
    logic rx_start = 1'b0;

    // rx_bits comes from the loopback or from the bench, with chosen bits flipped
    logic loopback = 1'b1;
    logic [1:0] rx_drive = 2'b00;
    logic [1:0] rx_flip = 2'b00;
    logic [1:0] rx_bits;
    logic [1:0] tx_delayed;

    outputs_t dut_out, model_out, next_out, next_model_out;

    int seed = SEED;
    longint checks = 0;
    longint failures = 0;
    longint cycles = 0;
    logic [127:0] pattern_frame;

    // coverage of the random phase
    int frames_checked = 0;
    int frames_with_errors = 0;
    int frames_saturated = 0;
    int updates_accepted = 0;
    int updates_rejected = 0;
    int resets = 0;

    always #(PERIOD_PS / 2) clk = ~clk;

    // Channel stand-in, LATENCY register stages
    generate
        if (LATENCY == 0) begin : wire_loop
            assign tx_delayed = dut_out.tx_bits;
        end else begin : register_loop
            logic [1:0] stages [0:LATENCY-1];
            always @(posedge clk) begin
                stages[0] <= dut_out.tx_bits;
                for (int i = 1; i < LATENCY; i++)
                    stages[i] <= stages[i - 1];
            end
            assign tx_delayed = stages[LATENCY - 1];
        end
    endgenerate

    assign rx_bits = (loopback ? tx_delayed : rx_drive) ^ rx_flip;

    // Lane under test and its model
    lane_ctrl #(.LATENCY(LATENCY), .ERROR_BITS(ERROR_BITS)) dut (
        .clk, .rst_n, .trim_shift, .trim_sdi, .trim_update,
        .trim_sdo(dut_out.trim_sdo), .trim_load_error(dut_out.trim_load_error),
        .tm(dut_out.tm), .s1(dut_out.s1), .b1(dut_out.b1), .s2(dut_out.s2), .b2(dut_out.b2),
        .tx_start, .tx_bits(dut_out.tx_bits), .tx_active(dut_out.tx_active), .tx_done(dut_out.tx_done),
        .rx_start, .rx_bits, .rx_active(dut_out.rx_active), .frame_done(dut_out.frame_done),
        .error_count(dut_out.error_count)
    );

    lane_ctrl_model #(.LATENCY(LATENCY), .ERROR_BITS(ERROR_BITS)) model (
        .clk, .rst_n, .trim_shift, .trim_sdi, .trim_update,
        .trim_sdo(model_out.trim_sdo), .trim_load_error(model_out.trim_load_error),
        .tm(model_out.tm), .s1(model_out.s1), .b1(model_out.b1), .s2(model_out.s2), .b2(model_out.b2),
        .tx_start, .tx_bits(model_out.tx_bits), .tx_active(model_out.tx_active),
        .tx_done(model_out.tx_done), .rx_start, .rx_bits, .rx_active(model_out.rx_active),
        .frame_done(model_out.frame_done), .error_count(model_out.error_count)
    );

    // Next lane of the trim chain, and its model fed from the first model
    lane_ctrl #(.LATENCY(LATENCY), .ERROR_BITS(ERROR_BITS)) next_lane (
        .clk, .rst_n, .trim_shift, .trim_sdi(dut_out.trim_sdo), .trim_update,
        .trim_sdo(next_out.trim_sdo), .trim_load_error(next_out.trim_load_error),
        .tm(next_out.tm), .s1(next_out.s1), .b1(next_out.b1), .s2(next_out.s2), .b2(next_out.b2),
        .tx_start, .tx_bits(next_out.tx_bits), .tx_active(next_out.tx_active),
        .tx_done(next_out.tx_done), .rx_start, .rx_bits, .rx_active(next_out.rx_active),
        .frame_done(next_out.frame_done), .error_count(next_out.error_count)
    );

    lane_ctrl_model #(.LATENCY(LATENCY), .ERROR_BITS(ERROR_BITS)) next_model (
        .clk, .rst_n, .trim_shift, .trim_sdi(model_out.trim_sdo), .trim_update,
        .trim_sdo(next_model_out.trim_sdo), .trim_load_error(next_model_out.trim_load_error),
        .tm(next_model_out.tm), .s1(next_model_out.s1), .b1(next_model_out.b1),
        .s2(next_model_out.s2), .b2(next_model_out.b2), .tx_start, .tx_bits(next_model_out.tx_bits),
        .tx_active(next_model_out.tx_active), .tx_done(next_model_out.tx_done), .rx_start, .rx_bits,
        .rx_active(next_model_out.rx_active), .frame_done(next_model_out.frame_done),
        .error_count(next_model_out.error_count)
    );

    // Count one failure and show the first few
    task automatic fail(input string what);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("FAIL at %0t ps: %s", $time, what);
    endtask

    task automatic expect_true(input logic condition, input string what);
        checks++;
        if (condition !== 1'b1)
            fail(what);
    endtask

    // Compare every output of both lanes with the models
    task automatic compare_lane(input string lane, input outputs_t actual, input outputs_t expected);
        checks++;
        if (actual !== expected)
            fail($sformatf("%s outputs %h, model %h", lane, actual, expected));
    endtask

    task automatic compare_all();
        compare_lane("lane", dut_out, model_out);
        compare_lane("next lane", next_out, next_model_out);
    endtask

    // Wait for the middle of the next low phase and compare there
    task automatic tick();
        logic update_sampled;
        update_sampled = trim_update;
        @(negedge clk);
        cycles++;
        compare_all();

        if (update_sampled && rst_n)
            if (dut_out.trim_load_error)
                updates_rejected++;
            else
                updates_accepted++;
        if (dut_out.frame_done === 1'b1) begin
            frames_checked++;
            if (dut_out.error_count != 0)
                frames_with_errors++;
            if (&dut_out.error_count)
                frames_saturated++;
        end
    endtask

    task automatic idle_inputs();
        trim_shift = 1'b0;
        trim_sdi = 1'b0;
        trim_update = 1'b0;
        tx_start = 1'b0;
        rx_start = 1'b0;
        rx_flip = 2'b00;
    endtask

    // Assert reset between edges and release it in the middle of a low phase
    task automatic pulse_reset(input int low_cycles);
        #(PERIOD_PS / 8);
        rst_n = 1'b0;
        resets++;
        idle_inputs();
        #1;
        compare_all();
        expect_true(dut_out === '0, "every output low in reset");
        repeat (low_cycles) tick();
        #(PERIOD_PS / 8);
        rst_n = 1'b1;
        tick();
    endtask

    // Shift a word into the chain, the top bit first
    task automatic shift_word(input logic [10:0] word, input int count);
        for (int i = count - 1; i >= 0; i--) begin
            trim_shift = 1'b1;
            trim_sdi = word[i % 11];
            tick();
        end
        trim_shift = 1'b0;
        trim_sdi = 1'b0;
    endtask

    task automatic update();
        trim_update = 1'b1;
        tick();
        trim_update = 1'b0;
        tick();
    endtask

    function automatic logic [10:0] lane_pins(input outputs_t lane);
        return {lane.tm, lane.s1, lane.b1, lane.s2, lane.b2};
    endfunction

    // Trim sequences
    task automatic directed_trim();
        logic [10:0] first, second, held;

        $display("trim: complete load and update");
        first = 11'b1_1_0101_0_0011;
        shift_word(first, 11);
        expect_true(lane_pins(dut_out) === 11'b0, "pins unchanged before the update");
        update();
        expect_true(lane_pins(dut_out) === first, "pins equal the loaded word");
        expect_true(dut_out.trim_load_error === 1'b0, "no load error after a complete load");

        $display("trim: new code shifted in while tm is high");
        second = 11'b1_0_1110_1_1001;
        for (int i = 10; i >= 0; i--) begin
            trim_shift = 1'b1;
            trim_sdi = second[i];
            tick();
            expect_true(dut_out.tm === 1'b1, "tm stays high while shifting");
            expect_true(lane_pins(dut_out) === first, "pins hold while shifting");
        end
        trim_shift = 1'b0;
        trim_update = 1'b1;
        tick();
        trim_update = 1'b0;
        expect_true(lane_pins(dut_out) === second, "every pin changes in the update cycle");
        tick();

        $display("trim: incomplete load rejected");
        held = lane_pins(dut_out);
        shift_word(11'b0_1_1111_1_1111, 5);
        update();
        expect_true(lane_pins(dut_out) === held, "pins hold after an incomplete load");
        expect_true(dut_out.trim_load_error === 1'b1, "load error after an incomplete load");
        shift_word(11'b0_1_1111_1_1111, 6);
        update();
        expect_true(lane_pins(dut_out) === held, "a rejected load needs eleven new bits");
        expect_true(dut_out.trim_load_error === 1'b1, "load error stays after a second short load");
        shift_word(first, 11);
        update();
        expect_true(lane_pins(dut_out) === first, "complete load accepted after an error");
        expect_true(dut_out.trim_load_error === 1'b0, "good update clears the load error");

        $display("trim: update with no shift");
        update();
        expect_true(dut_out.trim_load_error === 1'b1, "an update with no load is rejected");
        expect_true(lane_pins(dut_out) === first, "pins hold after an empty update");

        $display("trim: two-lane chain");
        shift_word(second, 11);
        shift_word(first, 11);
        update();
        expect_true(lane_pins(next_out) === second, "next lane takes the first word");
        expect_true(lane_pins(dut_out) === first, "first lane takes the second word");

        $display("trim: shift and update in one cycle");
        shift_word(second, 11);
        trim_shift = 1'b1;
        trim_sdi = 1'b1;
        trim_update = 1'b1;
        tick();
        idle_inputs();
        tick();
        expect_true(lane_pins(dut_out) === second, "update takes the word before the shift");
        shift_word(second, 10);
        update();
        expect_true(lane_pins(dut_out) === second, "the shift of the update cycle counts");
        expect_true(dut_out.trim_load_error === 1'b0, "ten shifts after the update cycle complete a load");
    endtask

    // Frame sequences
    task automatic record_frame(output logic [127:0] sent, output int active_cycles);
        sent = '0;
        active_cycles = 0;
        while (dut_out.tx_active === 1'b1) begin
            sent[2 * active_cycles +: 2] = dut_out.tx_bits;
            active_cycles++;
            tick();
        end
    endtask

    task automatic wait_frame_done(input int limit);
        int waited;
        waited = 0;
        while (dut_out.frame_done !== 1'b1 && waited < limit) begin
            tick();
            waited++;
        end
        expect_true(dut_out.frame_done === 1'b1, "frame_done within the expected time");
    endtask

    task automatic directed_frames();
        logic [127:0] sent;
        int active_cycles;
        int expected_count;
        int expected_errors;

        $display("frame: bit order against the pattern");
        loopback = 1'b1;
        tx_start = 1'b1;
        tick();
        tx_start = 1'b0;
        record_frame(sent, active_cycles);
        expect_true(active_cycles == FRAME_CYCLES, "tx_active lasts 64 cycles");
        expect_true(sent === pattern_frame, "frame equals the pattern");
        expect_true(dut_out.tx_done === 1'b1, "tx_done follows the last pair");
        wait_frame_done(LATENCY + 4);
        expect_true(dut_out.error_count === '0, "clean loopback counts no error");
        repeat (4) tick();

        $display("frame: back-to-back frames");
        tx_start = 1'b1;
        tick();
        tx_start = 1'b0;
        repeat (FRAME_CYCLES - 1) tick();
        tx_start = 1'b1;
        tick();
        tx_start = 1'b0;
        expect_true(dut_out.tx_active === 1'b1, "second frame follows without a gap");
        record_frame(sent, active_cycles);
        expect_true(active_cycles == FRAME_CYCLES, "second frame lasts 64 cycles");
        expect_true(sent === pattern_frame, "second frame equals the pattern");
        wait_frame_done(LATENCY + 4);
        expect_true(dut_out.error_count === '0, "back-to-back frames count no error");
        repeat (4) tick();

        $display("frame: injected errors");
        expected_errors = 0;
        tx_start = 1'b1;
        tick();
        tx_start = 1'b0;
        repeat (LATENCY) tick();
        for (int pair = 0; pair < FRAME_CYCLES; pair++) begin
            rx_flip = 2'(draw(4));
            if (pair % 3 != 0)
                rx_flip = 2'b00;
            expected_errors += int'(rx_flip[0]) + int'(rx_flip[1]);
            tick();
        end
        rx_flip = 2'b00;
        wait_frame_done(4);
        expected_count = (expected_errors > (1 << ERROR_BITS) - 1) ? (1 << ERROR_BITS) - 1 : expected_errors;
        expect_true(dut_out.error_count == expected_count, $sformatf("error_count %0d, %0d bits flipped",
                                                            dut_out.error_count, expected_errors));
        repeat (4) tick();

        $display("frame: every bit inverted");
        tx_start = 1'b1;
        tick();
        tx_start = 1'b0;
        repeat (LATENCY) tick();
        rx_flip = 2'b11;
        repeat (FRAME_CYCLES) tick();
        rx_flip = 2'b00;
        wait_frame_done(4);
        expected_count = (128 > (1 << ERROR_BITS) - 1) ? (1 << ERROR_BITS) - 1 : 128;
        expect_true(dut_out.error_count == expected_count, "inverted frame counts 128 errors or saturates");
        repeat (4) tick();

        $display("frame: checker started by rx_start");
        loopback = 1'b0;
        repeat (3) tick();
        rx_start = 1'b1;
        for (int pair = 0; pair < FRAME_CYCLES; pair++) begin
            rx_drive = pattern_frame[2 * pair +: 2];
            tick();
            rx_start = 1'b0;
        end
        rx_drive = 2'b00;
        wait_frame_done(4);
        expect_true(dut_out.error_count === '0, "frame started by rx_start counts no error");
        repeat (4) tick();

        $display("frame: restart in the middle of a frame");
        loopback = 1'b1;
        tx_start = 1'b1;
        tick();
        tx_start = 1'b0;
        repeat (20) tick();
        tx_start = 1'b1;
        tick();
        tx_start = 1'b0;
        record_frame(sent, active_cycles);
        expect_true(active_cycles == FRAME_CYCLES, "restarted frame lasts 64 cycles");
        expect_true(sent === pattern_frame, "restarted frame equals the pattern");
        wait_frame_done(LATENCY + 4);
        expect_true(dut_out.error_count === '0, "restarted frame counts no error");
        repeat (4) tick();
    endtask

    // Draw a number below a range from the bench's own seed
    function automatic int unsigned draw(input int unsigned range);
        return $unsigned($random(seed)) % range;
    endfunction

    // Random inputs, with the loopback most of the time
    task automatic random_cycles(input int count);
        frames_checked = 0;
        frames_with_errors = 0;
        frames_saturated = 0;
        updates_accepted = 0;
        updates_rejected = 0;
        resets = 0;
        for (int i = 0; i < count; i++) begin
            trim_shift = draw(2) == 0;
            trim_sdi = draw(2);
            trim_update = draw(16) == 0;
            tx_start = draw(80) == 0;
            rx_start = draw(200) == 0;
            if (draw(500) == 0)
                loopback = ~loopback;
            rx_drive = 2'(draw(4));
            rx_flip = (draw(20) == 0) ? 2'(draw(4)) : 2'b00;
            if (draw(3000) == 0)
                pulse_reset(draw(3));
            else
                tick();
        end
        idle_inputs();
        tick();

        $display("random: %0d frames checked, %0d with errors, %0d saturated", frames_checked,
                 frames_with_errors, frames_saturated);
        $display("random: %0d updates accepted, %0d rejected, %0d resets", updates_accepted, updates_rejected,
                 resets);
        expect_true(frames_checked >= 20 && frames_with_errors >= 5, "random phase checks enough frames");
        expect_true(updates_accepted >= 20 && updates_rejected >= 20, "random phase updates both ways");
        expect_true(resets >= 2, "random phase resets the lane");
    endtask

    initial begin
        if (!$value$plusargs("frame=%h", pattern_frame)) begin
            $display("ERROR: no +frame=HEX given");
            $finish;
        end
        $display("lane_ctrl_tb: latency %0d, %0d-bit count, seed %0d", LATENCY, ERROR_BITS, SEED);

        // Start from an asserted reset
        repeat (2) @(negedge clk);
        pulse_reset(2);

        directed_trim();
        pulse_reset(1);
        directed_frames();

        $display("random: %0d cycles", RANDOM_CYCLES);
        random_cycles(RANDOM_CYCLES);

        $display("reset: in the middle of a frame and a load");
        loopback = 1'b1;
        tx_start = 1'b1;
        trim_shift = 1'b1;
        tick();
        tx_start = 1'b0;
        repeat (5) tick();
        pulse_reset(0);
        repeat (FRAME_CYCLES + LATENCY + 4) tick();

        $display("SUMMARY lane_ctrl_tb cycles %0d checks %0d failures %0d", cycles, checks, failures);
        $finish;
    end

endmodule
