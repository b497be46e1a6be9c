module trim_sar #(
    parameter int VOTES = 15,
    parameter int WAIT = 128
) (
    input  logic        trim_clk,
    input  logic        word_clk,
    input  logic        rst_n,
    input  logic        pwrdn,
    input  logic        start,
    input  logic [7:0]  data,
    output logic [47:0] dac_code,
    output logic        trim_search,
    output logic [7:0]  out_of_range,
    output logic        done
);

    localparam logic [5:0] IDEAL_CODE = 6'd37;
    localparam int FIXED_CODES = 12;
    localparam int HIGHEST_BALANCE = 51;
    localparam int VOTE_BITS = $clog2(VOTES + 1);
    localparam int WAIT_BITS = $clog2(WAIT + 1);

    logic gated_clk;
    logic halt_n;

    logic awake_first, awake;
    logic [WAIT_BITS-1:0] wait_count;
    logic settled;

    logic word_now, word_before;
    logic locked;
    logic [2:0] phase;

    logic searching, primed;
    logic [2:0] bit_index;
    logic [VOTE_BITS-1:0] vote;

    logic [5:0] code [8];
    logic [VOTE_BITS-1:0] ones [8];

    // clock gate
    // Every register below runs on gated_clk. It stops in reset and once done is set, and
    // throughout power-down because trim_clk stops low.
    wire enable = rst_n & start & ~done;

`ifdef SYNTHESIS
    sg13g2_lgcp_1 gate (.GCLK(gated_clk), .CLK(trim_clk), .GATE(enable));
`else
    logic enable_latched;

    always_latch
        if (!trim_clk)
            enable_latched = enable;

    assign gated_clk = trim_clk & enable_latched;
`endif

    // pwrdn clears the search asynchronously, because trim_clk has no edge while it is high.
    // A start that falls does the same, so a search never resumes with a stale phase.
    assign halt_n = rst_n & ~pwrdn & start;

    // release and bias wait
    always_ff @(posedge gated_clk or negedge halt_n)
        if (!halt_n) begin
            awake_first <= 1'b0;
            awake <= 1'b0;
        end else begin
            awake_first <= 1'b1;
            awake <= awake_first;
        end

    always_ff @(posedge gated_clk or negedge halt_n)
        if (!halt_n)
            wait_count <= '0;
        else if (awake && !settled)
            wait_count <= wait_count + 1'b1;

    assign settled = wait_count == WAIT_BITS'(WAIT);

    // word_clk rises just after the edge that starts phase 6, so it is read mid-phase
    always_ff @(negedge gated_clk or negedge halt_n)
        if (!halt_n) begin
            word_now <= 1'b0;
            word_before <= 1'b0;
        end else begin
            word_now <= word_clk;
            word_before <= word_now;
        end

    wire word_rise = word_now & ~word_before;

    // phase that this edge starts, and the channel that enters its reset phase at it
    wire [2:0] next_phase = word_rise ? 3'd7 : phase + 3'd1;
    wire [2:0] channel = next_phase + 3'd1;
    wire last_channel = channel == 3'd7;

    always_ff @(posedge gated_clk or negedge halt_n)
        if (!halt_n) begin
            phase <= '0;
            locked <= 1'b0;
        end else begin
            phase <= next_phase;
            if (word_rise)
                locked <= 1'b1;
        end

    // round of eight channels, advanced at channel 7
    wire last_vote = vote == VOTE_BITS'(VOTES - 1);
    wire finishing = searching && primed && last_vote && bit_index == 3'd0;

    always_ff @(posedge gated_clk or negedge halt_n)
        if (!halt_n) begin
            searching <= 1'b0;
            primed <= 1'b0;
            bit_index <= 3'd5;
            vote <= '0;
        end else if (last_channel) begin
            if (!searching) begin
                searching <= settled && locked;
                primed <= 1'b0;
                bit_index <= 3'd5;
                vote <= '0;
            end else if (!primed) begin
                primed <= 1'b1;
            end else if (!last_vote) begin
                vote <= vote + 1'b1;
            end else begin
                vote <= '0;
                if (bit_index == 3'd0)
                    searching <= 1'b0;
                else
                    bit_index <= bit_index - 3'd1;
            end
        end

    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n)
            done <= 1'b0;
        else if (last_channel && finishing)
            done <= 1'b1;

    // trial of one channel
    // data[channel] moved 4 ns ago and holds the decision on the code set one frame ago.
    wire [VOTE_BITS-1:0] ones_counted = ones[channel] + VOTE_BITS'(data[channel]);
    wire keep = 2 * int'(ones_counted) > VOTES;
    wire [5:0] bit_mask = 6'd1 << bit_index;
    wire [5:0] kept_code = keep ? code[channel] : code[channel] & ~bit_mask;
    wire [5:0] next_trial = kept_code | (bit_mask >> 1);
    wire [6:0] trimmed = {1'b0, kept_code} + 7'(FIXED_CODES);

    always_ff @(posedge gated_clk or negedge halt_n)
        if (!halt_n) begin
            for (int k = 0; k < 8; k++)
                ones[k] <= '0;
        end else if (searching) begin
            if (!primed || last_vote)
                ones[channel] <= '0;
            else
                ones[channel] <= ones_counted;
        end

    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) begin
            for (int k = 0; k < 8; k++)
                code[k] <= IDEAL_CODE;
            out_of_range <= '0;
        end else if (searching) begin
            if (!primed) begin
                code[channel] <= 6'b100000;
            end else if (last_vote && bit_index != 3'd0) begin
                code[channel] <= next_trial;
            end else if (last_vote) begin
                code[channel] <= trimmed[6] ? 6'd63 : trimmed[5:0];
                out_of_range[channel] <= kept_code == 6'd0 || kept_code > 6'(HIGHEST_BALANCE);
            end
        end

    // outputs
    always_comb
        for (int k = 0; k < 8; k++)
            dac_code[6*k +: 6] = code[k];

    assign trim_search = enable;

endmodule
