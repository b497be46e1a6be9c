`timescale 1ns/1ps

// An ideal receiver around threshold_ctl: ring in phase 0 at bit 0, a sharing kernel unlike the
// controller's nominal one, and a fixed threshold of sampled charge per channel.
module threshold_ctl_bench;

    reg tick = 0;
    reg word_clk = 0;
    reg [7:0] data = 0;
    wire [9:0] charge;

    threshold_ctl dut (.sense({tick, word_clk, data}), .charge(charge));

    real kept = 0.74, carried = 0.19, carried_twice = 0.045, early = 0.01;
    real threshold [0:7];
    real applied [0:159];
    real sampled;
    integer n, m;

    initial begin
        threshold[0] = 8.1;
        threshold[1] = 15.37;
        threshold[2] = 12.0;
        threshold[3] = 11.2;
        threshold[4] = 13.75;
        threshold[5] = 10.3;
        threshold[6] = 12.6;
        threshold[7] = 14.9;
        #1.9;
        for (n = 0; n < 160; n = n + 1) begin
            tick = 1;
            #0.1 applied[n] = charge * 0.025;
            $display("code %0d %0d", n, charge);
            #0.2 word_clk = (n % 8 == 6);
            #3.7 tick = 0;
            #0.1 m = n - 6;
            if (m >= 2) begin
                sampled = early * applied[m + 1] + kept * applied[m] + carried * applied[m - 1] + carried_twice * applied[m - 2];
                data[m % 8] = sampled > threshold[m % 8];
                $display("decision %0d %0d", m, data[m % 8]);
            end
            #3.9;
        end
        $finish;
    end

endmodule
