// Reference model of lane_ctrl

module lane_ctrl_model #(
    parameter int LATENCY = 1,
    parameter int ERROR_BITS = 8
) (
    input  logic                  clk,
    input  logic                  rst_n,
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
    input  logic                  tx_start,
    output logic [1:0]            tx_bits,
    output logic                  tx_active,
    output logic                  tx_done,
    input  logic                  rx_start,
    input  logic [1:0]            rx_bits,
    output logic                  rx_active,
    output logic                  frame_done,
    output logic [ERROR_BITS-1:0] error_count
);

    localparam int WORD_BITS = 11;
    localparam int FRAME_BITS = 128;
    localparam int PAIRS = FRAME_BITS / 2;
    localparam int IDLE = -1;

    bit frame [0:FRAME_BITS-1];

    // trim state
    bit shifted [$];
    int shifts_since_update;
    bit [WORD_BITS-1:0] pins;
    bit load_error;

    // generator and checker state
    longint cycle;
    longint check_starts [$];
    int tx_position;
    int rx_next;
    int errors;
    bit [ERROR_BITS-1:0] result;
    bit tx_finished;
    bit rx_finished;

    // Build the frame one bit at a time from the PRBS7 register
    function automatic void build_frame();
        bit [6:0] state;
        state = 7'h7F;
        for (int i = 0; i < 64; i++) begin
            frame[i] = state[6];
            state = {state[5:0], state[6] ^ state[5]};
        end
        for (int i = 64; i < 96; i++)
            frame[i] = 1'b1;
        for (int i = 96; i < FRAME_BITS; i++)
            frame[i] = 1'b0;
    endfunction

    function automatic bit [1:0] pair(input int index);
        return {frame[2 * index + 1], frame[2 * index]};
    endfunction

    // Word of the last eleven bits shifted, the first of them at the top
    function automatic bit [WORD_BITS-1:0] last_word();
        bit [WORD_BITS-1:0] word;
        for (int i = 0; i < WORD_BITS; i++)
            word[WORD_BITS - 1 - i] = shifted[shifted.size() - WORD_BITS + i];
        return word;
    endfunction

    // Icarus sizes $countones of an expression wrongly, so the two bits are added here.
    function automatic int ones(input bit [1:0] value);
        return int'(value[0]) + int'(value[1]);
    endfunction

    function automatic int saturated(input int count);
        int ceiling;
        ceiling = (1 << ERROR_BITS) - 1;
        return (count > ceiling) ? ceiling : count;
    endfunction

    task automatic clear_state();
        shifted.delete();
        repeat (WORD_BITS) shifted.push_back(1'b0);
        shifts_since_update = 0;
        pins = '0;
        load_error = 1'b0;
        cycle = 0;
        check_starts.delete();
        tx_position = IDLE;
        rx_next = IDLE;
        errors = 0;
        result = '0;
        tx_finished = 1'b0;
        rx_finished = 1'b0;
    endtask

    task automatic drive_outputs();
        trim_sdo <= shifted[shifted.size() - WORD_BITS];
        trim_load_error <= load_error;
        {tm, s1, b1, s2, b2} <= pins;
        tx_active <= (tx_position != IDLE);
        tx_bits <= (tx_position != IDLE) ? pair(tx_position) : 2'b00;
        tx_done <= tx_finished;
        rx_active <= (rx_next > 0);
        frame_done <= rx_finished;
        error_count <= result;
    endtask

    // Advance one clock cycle on the inputs sampled at the edge
    task automatic step();
        bit starting;

        // update request, judged on the shifts before this edge
        if (trim_update) begin
            if (shifts_since_update >= WORD_BITS) begin
                pins = last_word();
                load_error = 1'b0;
            end else begin
                load_error = 1'b1;
            end
            shifts_since_update = 0;
        end
        if (trim_shift) begin
            shifted.push_back(trim_sdi);
            void'(shifted.pop_front());
            shifts_since_update++;
        end

        // generator
        tx_finished = 1'b0;
        if (tx_start) begin
            tx_position = 0;
            check_starts.push_back(cycle + LATENCY + 1);
        end else if (tx_position != IDLE) begin
            tx_position++;
            if (tx_position == PAIRS) begin
                tx_position = IDLE;
                tx_finished = 1'b1;
            end
        end

        // checker, reporting a frame one cycle after its last pair
        rx_finished = 1'b0;
        if (rx_next == PAIRS) begin
            result = saturated(errors);
            rx_finished = 1'b1;
            rx_next = IDLE;
        end
        starting = rx_start;
        while (check_starts.size() > 0 && check_starts[0] <= cycle) begin
            if (check_starts[0] == cycle)
                starting = 1'b1;
            void'(check_starts.pop_front());
        end
        if (starting) begin
            rx_next = 0;
            errors = 0;
        end
        if (rx_next != IDLE && rx_next < PAIRS) begin
            errors += ones(rx_bits ^ pair(rx_next));
            rx_next++;
        end

        cycle++;
    endtask

    initial
        build_frame();

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            clear_state();
        else
            step();
        drive_outputs();
    end

endmodule
