`timescale 1ns/1ps

// Charge of each bit for the threshold bench, as a code of 0.025 fC.
// sense is {tick, word_clk, data[7:0]}; tick rises just before each bit boundary, and word_clk
// and data are the copies latched on the falling edge of tick in the middle of the bit before.
// One input and one output vector, because vlnggen reorders separate ports.
module threshold_ctl (
    input  wire [9:0] sense,
    output reg  [9:0] charge
);

    // frames after lock: 1 dark (kernel reference), 2 the kernel pulse on channels 1 and 5,
    // 3 to 11 the bisection, then dark
    // Each transient must end dark, because the Verilator shim keeps its last outputs across a
    // reset and sends only changes to ngspice.
    localparam PULSE = 2;
    localparam PULSE_CODE = 800;
    localparam FIRST_TRIAL = 3;
    localparam STEPS = 9;
    localparam FULL_SCALE = 1024;

    // The search starts between 4.8 and 19.2 fC of sampled charge. Below about 2.5 fC the
    // neighbours' carry alone exceeds the target, so no light can place a trial there.
    localparam FIRST_LOW = 192;
    localparam FIRST_HIGH = 768;

    // sharing kernel in 1/256 measured on the receiver at tt: kept share and the shares carried
    // one and two bits on
    localparam KEPT = 197;
    localparam CARRIED = 41;
    localparam CARRIED_TWICE = 9;

    wire tick = sense[9];
    wire word_clk = sense[8];
    wire [7:0] data = sense[7:0];

    reg locked, word_last;
    reg [2:0] phase;
    reg [4:0] frame;
    reg [9:0] earlier;
    reg [10:0] low [0:7];
    reg [10:0] high [0:7];
    integer k, target_code, last_code, earlier_code, code;

    // word_clk rises in phase 6, so a rise seen at this tick means that phase 7 starts now
    wire word_rise = word_clk & ~word_last;
    wire [2:0] channel = word_rise ? 3'd7 : phase + 3'd1;
    wire [4:0] current = (locked && channel == 3'd0 && frame != 5'd31) ? frame + 5'd1 : frame;

    // The channel's decision on its trial of the last frame was latched 4 ns ago. Each step keeps
    // a guard of a thirty-second of the bracket, because a trial is placed in sampled charge with
    // the nominal kernel and the neighbours' charges move between steps.
    wire decided = current > FIRST_TRIAL && current <= FIRST_TRIAL + STEPS;
    wire [10:0] trial = (low[channel] + high[channel]) >> 1;
    wire [10:0] guard = (high[channel] - low[channel]) >> 5;
    wire [10:0] next_low = (decided && !data[channel]) ? trial - guard : low[channel];
    wire [10:0] next_high = (decided && data[channel]) ? trial + guard : high[channel];
    wire [10:0] target = (next_low + next_high) >> 1;

    initial begin
        charge = 0;
        earlier = 0;
        locked = 0;
        word_last = 0;
        phase = 0;
        frame = 0;
        for (k = 0; k < 8; k = k + 1) begin
            low[k] = FIRST_LOW;
            high[k] = FIRST_HIGH;
        end
    end

    always @(posedge tick) begin
        word_last <= word_clk;
        phase <= channel;
        frame <= current;
        if (word_rise)
            locked <= 1;
        low[channel] <= next_low;
        high[channel] <= next_high;
        earlier <= charge;

        // input charge that puts the target in this channel's sample after the last two bits' carry
        target_code = {21'd0, target};
        last_code = {22'd0, charge};
        earlier_code = {22'd0, earlier};
        code = (256 * target_code - CARRIED * last_code - CARRIED_TWICE * earlier_code + KEPT / 2) / KEPT;
        if (code < 0)
            code = 0;
        if (code > FULL_SCALE - 1)
            code = FULL_SCALE - 1;

        if (current == PULSE && (channel == 3'd1 || channel == 3'd5))
            charge <= PULSE_CODE;
        else if (current >= FIRST_TRIAL && current < FIRST_TRIAL + STEPS)
            charge <= code[9:0];
        else
            charge <= 0;
    end

endmodule
