`timescale 1ns/1ps

// trim_sar for d_cosim through Verilator (ngspice vlnggen), with the settings of the noiseless
// transient benches: one decision a bit and a wait of 8 clocks.
// vlnggen orders separate ports in its own way, and its shim reads no bit above 31 of a port, so
// the inputs are one vector and the outputs two of 29 bits, declared in the order the deck lists.
module trim_sar_cosim (
    input  wire [12:0] sense,
    output wire [28:0] drive_high,
    output wire [28:0] drive_low
);

    wire [47:0] dac_code;
    wire [7:0] out_of_range;
    wire trim_search, done;

    trim_sar #(.VOTES(1), .WAIT(8)) trim (
        .trim_clk(sense[12]),
        .word_clk(sense[11]),
        .rst_n(sense[10]),
        .pwrdn(sense[9]),
        .start(sense[8]),
        .data(sense[7:0]),
        .dac_code(dac_code),
        .trim_search(trim_search),
        .out_of_range(out_of_range),
        .done(done)
    );

    assign {drive_high, drive_low} = {done, trim_search, out_of_range, dac_code};

endmodule
