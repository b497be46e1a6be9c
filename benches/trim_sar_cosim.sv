`timescale 1ns/1ps

// trim_sar for d_cosim, built in a run folder by
//   ngspice vlnggen $ROOT/benches/trim_sar_cosim.sv $ROOT/rtl/trim_sar.sv
// which hands every argument to Verilator. The noiseless transient benches take one decision a
// bit from a settled bias, so VOTES = 1 and WAIT = 8.
//
// vlnggen orders ports by width class (up to 8, 16, 32 and 64 bits) and keeps the declared order
// only within a class, so the inputs are one vector. The outputs are two 29-bit halves of
// {done, trim_search, out_of_range[7:0], dac_code[47:0]}, because the shim of ngspice 45 tests
// output bits with an int mask and reads any bit above 31 of a 64-bit port wrongly. In a netlist
// the two halves read as the one 58-bit vector, most significant bit first.
module trim_sar_cosim (
    input  logic [12:0] sense,
    output logic [28:0] status,
    output logic [28:0] codes
);

    trim_sar #(.VOTES(1), .WAIT(8)) trim (
        .trim_clk(sense[12]),
        .word_clk(sense[11]),
        .rst_n(sense[10]),
        .pwrdn(sense[9]),
        .start(sense[8]),
        .data(sense[7:0]),
        .done(status[28]),
        .trim_search(status[27]),
        .out_of_range(status[26:19]),
        .dac_code({status[18:0], codes})
    );

endmodule
