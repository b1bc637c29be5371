// Lane control logic

module lane_ctrl #(
    parameter int LATENCY = 1,
    parameter int ERROR_BITS = 8
) (
    input  logic                  clk,
    input  logic                  rst_n,

    // trim register
    input  logic                  trim_shift,
    input  logic                  trim_sdi,
    input  logic                  trim_update,
    output logic                  trim_sdo,
    output logic                  trim_load_error,
    output logic                  tm,
    output logic                  s1,
    output logic [3:0]            b1,
    output logic                  s2,
    output logic [3:0]            b2,

    // pattern generator
    input  logic                  tx_start,
    output logic [1:0]            tx_bits,
    output logic                  tx_active,
    output logic                  tx_done,

    // checker
    input  logic                  rx_start,
    input  logic [1:0]            rx_bits,
    output logic                  rx_active,
    output logic                  frame_done,
    output logic [ERROR_BITS-1:0] error_count
);

    localparam int WORD_BITS = 11;
    localparam int LAST_PAIR = 63;
    localparam int FIRST_ONES_PAIR = 32;
    localparam int FIRST_ZEROS_PAIR = 48;
    localparam logic [6:0] SEED = 7'h7F;
    localparam logic [ERROR_BITS+1:0] ERROR_MAX = {2'b00, {ERROR_BITS{1'b1}}};

    // Step the x^7 + x^6 + 1 register twice, stage 7 (bit 6) first
    function automatic logic [6:0] prbs_step2(input logic [6:0] state);
        return {state[4:0], state[6] ^ state[5], state[5] ^ state[4]};
    endfunction

    function automatic logic [1:0] prbs_pair(input logic [6:0] state);
        return {state[5], state[6]};
    endfunction

    // Pick a pair of the frame from its index
    function automatic logic [1:0] frame_pair(input logic [5:0] index, input logic [6:0] state);
        if (index < FIRST_ONES_PAIR)
            return prbs_pair(state);
        else if (index < FIRST_ZEROS_PAIR)
            return 2'b11;
        else
            return 2'b00;
    endfunction

    // Shift the trim word in and count its bits
    logic [WORD_BITS-1:0] trim_word;
    logic [3:0] trim_count;
    logic trim_complete;

    assign trim_complete = (trim_count == 4'(WORD_BITS));
    assign trim_sdo = trim_word[WORD_BITS-1];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            trim_word <= '0;
            trim_count <= '0;
        end else begin
            if (trim_shift)
                trim_word <= {trim_word[WORD_BITS-2:0], trim_sdi};

            // Every update request restarts the count, so a rejected load must be shifted again in full.
            if (trim_update)
                trim_count <= trim_shift ? 4'd1 : 4'd0;
            else if (trim_shift && !trim_complete)
                trim_count <= trim_count + 4'd1;
        end
    end

    // Copy a complete word to the pins.
    // The pins change only here, so tm stays high while the next code is shifted in. A dropped tm would
    // return the data hold capacitors to the line and pull the trim tap down for tens of cycles.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {tm, s1, b1, s2, b2} <= '0;
            trim_load_error <= 1'b0;
        end else if (trim_update) begin
            if (trim_complete) begin
                {tm, s1, b1, s2, b2} <= trim_word;
                trim_load_error <= 1'b0;
            end else begin
                trim_load_error <= 1'b1;
            end
        end
    end

    // Send the frame, two bits a cycle
    logic [5:0] tx_index;
    logic [6:0] tx_prbs;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tx_bits <= 2'b00;
            tx_active <= 1'b0;
            tx_done <= 1'b0;
            tx_index <= '0;
            tx_prbs <= '0;
        end else begin
            tx_done <= 1'b0;
            if (tx_start) begin
                tx_active <= 1'b1;
                tx_index <= '0;
                tx_bits <= frame_pair(6'd0, SEED);
                tx_prbs <= prbs_step2(SEED);
            end else if (tx_active) begin
                if (tx_index == 6'(LAST_PAIR)) begin
                    tx_active <= 1'b0;
                    tx_done <= 1'b1;
                    tx_bits <= 2'b00;
                end else begin
                    tx_index <= tx_index + 6'd1;
                    tx_bits <= frame_pair(tx_index + 6'd1, tx_prbs);
                    if (tx_index + 6'd1 < FIRST_ONES_PAIR)
                        tx_prbs <= prbs_step2(tx_prbs);
                end
            end
        end
    end

    // Delay tx_start to the cycle in which the first pair reaches rx_bits
    logic [LATENCY:0] start_delay;
    logic check_start;

    generate
        if (LATENCY == 0) begin : no_delay
            always_ff @(posedge clk or negedge rst_n)
                if (!rst_n)
                    start_delay <= '0;
                else
                    start_delay <= tx_start;
        end else begin : delay_line
            always_ff @(posedge clk or negedge rst_n)
                if (!rst_n)
                    start_delay <= '0;
                else
                    start_delay <= {start_delay[LATENCY-1:0], tx_start};
        end
    endgenerate

    assign check_start = rx_start | start_delay[LATENCY];

    // Sample the received pair beside its expected copy
    logic [1:0] rx_sampled;
    logic [1:0] rx_expected;
    logic [5:0] rx_index;
    logic [6:0] rx_prbs;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rx_sampled <= 2'b00;
            rx_expected <= 2'b00;
            rx_active <= 1'b0;
            rx_index <= '0;
            rx_prbs <= '0;
        end else begin
            rx_sampled <= rx_bits;
            if (check_start) begin
                rx_active <= 1'b1;
                rx_index <= '0;
                rx_expected <= frame_pair(6'd0, SEED);
                rx_prbs <= prbs_step2(SEED);
            end else if (rx_active) begin
                if (rx_index == 6'(LAST_PAIR)) begin
                    rx_active <= 1'b0;
                end else begin
                    rx_index <= rx_index + 6'd1;
                    rx_expected <= frame_pair(rx_index + 6'd1, rx_prbs);
                    if (rx_index + 6'd1 < FIRST_ONES_PAIR)
                        rx_prbs <= prbs_step2(rx_prbs);
                end
            end
        end
    end

    // Count mismatches, saturating
    logic [1:0] mismatch;
    logic [ERROR_BITS+1:0] errors_before;
    logic [ERROR_BITS+1:0] errors_sum;
    logic [ERROR_BITS-1:0] errors_running;
    logic [ERROR_BITS-1:0] errors_next;

    assign mismatch = rx_sampled ^ rx_expected;
    assign errors_before = (rx_index == 6'd0) ? '0 : {2'b00, errors_running};
    assign errors_sum = errors_before + mismatch[0] + mismatch[1];
    assign errors_next = (errors_sum > ERROR_MAX) ? ERROR_MAX[ERROR_BITS-1:0] : errors_sum[ERROR_BITS-1:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            errors_running <= '0;
            error_count <= '0;
            frame_done <= 1'b0;
        end else begin
            frame_done <= 1'b0;
            if (rx_active) begin
                errors_running <= errors_next;
                if (rx_index == 6'(LAST_PAIR)) begin
                    error_count <= errors_next;
                    frame_done <= 1'b1;
                end
            end
        end
    end

endmodule
