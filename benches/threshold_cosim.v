`timescale 1ns/1ps

// The bisection controller and the trim logic as one d_cosim model, because two Verilator models
// in one ngspice process share their class names and the second one crashed the run.
// vlnggen lists the 16-bit charge port ahead of the 32-bit ones, which the declaration follows.
module threshold_cosim (
    input  wire [22:0] sense,
    output wire [9:0]  charge,
    output wire [28:0] trim_high,
    output wire [28:0] trim_low
);

    threshold_ctl control (.sense(sense[22:13]), .charge(charge));
    trim_sar_cosim trim (.sense(sense[12:0]), .drive_high(trim_high), .drive_low(trim_low));

endmodule
