`timescale 1ns/1ps

// A dark receiver around trim_sar. Channel k holds the code that it had at its DAC step (mid
// phase k+1) until its strobe (mid phase k+6), so a decision reaches data[k] one frame after the
// code that it was taken on, and trim_search lowers every code by half a code as the signal
// side's half-code unit does.
module trim_sar_bench;

    parameter int VOTES = 15;
    parameter int WAIT = 128;

    reg clk = 0;
    reg rst_n = 1;
    reg pwrdn = 0;
    reg start;
    reg word_clk = 0;
    reg [7:0] data = 0;
    wire trim_clk = clk & ~pwrdn;
    wire [47:0] dac_code;
    wire [7:0] out_of_range;
    wire trim_search, done;

    trim_sar #(.VOTES(VOTES), .WAIT(WAIT)) dut (
        .trim_clk(trim_clk), .word_clk(word_clk), .rst_n(rst_n), .pwrdn(pwrdn), .start(start),
        .data(data), .dac_code(dac_code), .trim_search(trim_search),
        .out_of_range(out_of_range), .done(done));

    // scenario, charges in thousandths of a code
    integer balance [8];
    integer noise = 0, seed = 1;
    integer start_ns = 20, pwrdn_ns = -1, pwrdn_ps = 0;
    integer word_delay_ps = 300, garbage_ns = 1000, end_ns = 16000, linger_ns = 400;
    integer k, value;

    initial begin
        balance[0] = 25450; balance[1] = 25980; balance[2] = -3000; balance[3] = 60000;
        balance[4] = 51300; balance[5] = 600;   balance[6] = 52200; balance[7] = 37000;
        for (k = 0; k < 8; k = k + 1)
            if ($value$plusargs($sformatf("balance%0d=%%d", k), value))
                balance[k] = value;
        if ($value$plusargs("noise=%d", noise)) ;
        if ($value$plusargs("seed=%d", seed)) ;
        if ($value$plusargs("start_ns=%d", start_ns)) ;
        if ($value$plusargs("pwrdn_ns=%d", pwrdn_ns)) ;
        if ($value$plusargs("pwrdn_ps=%d", pwrdn_ps)) ;
        if ($value$plusargs("word_delay_ps=%d", word_delay_ps)) ;
        if ($value$plusargs("garbage_ns=%d", garbage_ns)) ;
        if ($value$plusargs("end_ns=%d", end_ns)) ;
        if ($value$plusargs("linger_ns=%d", linger_ns)) ;
    end

    // stimulus
    always #4 clk = ~clk;

    initial begin
        #1 rst_n = 0;
        start = 0;
        #10 rst_n = 1;
    end

    initial begin
        #(start_ns) start = 1;
    end

    initial begin
        if (pwrdn_ns >= 0) begin
            #(pwrdn_ns);
            pwrdn = 1;
            #(pwrdn_ps / 1000.0);
            pwrdn = 0;
        end
    end

    // phase ring, which restarts at phase 0 after every release
    integer bits = 0;
    real release_ns = 0.0;
    reg [5:0] held [8];
    reg held_search [8];

    always @(posedge pwrdn) begin
        bits = 0;
        word_clk <= 1'b0;
    end
    always @(negedge pwrdn) release_ns = $realtime;

    always @(posedge trim_clk) bits = bits + 1;

    // word_clk follows the edge that starts phase 6 by word_delay_ps, which may be negative to
    // model a capture clock that arrives after word_clk
    always @(negedge clk) if (!pwrdn && bits > 0) begin
        if (bits % 8 == 6)
            word_clk <= #(4.0 + word_delay_ps / 1000.0) 1'b1;
        if (bits % 8 == 7)
            word_clk <= #(4.0 + word_delay_ps / 1000.0) 1'b0;
    end

    // DAC step of channel p-1 and strobe of channel p-6 at the falling edge inside phase p
    integer phase, stepped, strobed, charge;
    reg decision;

    always @(negedge clk) if (!pwrdn && bits > 0) begin
        phase = (bits - 1) % 8;
        stepped = (phase + 7) % 8;
        strobed = (phase + 2) % 8;
        held[stepped] = dac_code[6*stepped +: 6];
        held_search[stepped] = trim_search;
        charge = 1000 * held[strobed] - (held_search[strobed] ? 500 : 0);
        if (noise > 0)
            charge = charge + $dist_normal(seed, 0, noise);
        decision = charge < balance[strobed];
        // wrong while the bias settles, from the start and after every release
        if ($realtime < release_ns + garbage_ns)
            decision = ~decision;
        data[strobed] <= #0.2 decision;
    end

    // checks
    integer edges_asleep = 0, edges_after_done = 0, unknown = 0;
    reg after_done = 0;
    reg [47:0] last_code = {8{6'd37}};
    reg pwrdn_settled = 0;

    // the falling edge that pwrdn itself makes is not counted
    always @(pwrdn) pwrdn_settled <= #0.001 pwrdn;

    wire gated_edge = dut.gated_clk;

    always @(posedge gated_edge) begin
        if (pwrdn)
            edges_asleep = edges_asleep + 1;
        if (after_done)
            edges_after_done = edges_after_done + 1;
    end

    always @(negedge gated_edge) begin
        if (pwrdn && pwrdn_settled)
            edges_asleep = edges_asleep + 1;
        if (after_done)
            edges_after_done = edges_after_done + 1;
        if (done)
            after_done = 1;
    end

    always @(posedge clk) if (rst_n && ^{dac_code, out_of_range, trim_search, done} === 1'bx)
        unknown = unknown + 1;

    // a channel's code may change only at the edge that starts its reset phase
    integer misplaced = 0;

    always @(dac_code) begin
        for (int channel = 0; channel < 8; channel++) begin
            if (dac_code[6*channel +: 6] == 6'd32 && last_code[6*channel +: 6] != 6'd32)
                $display("msb_trial %0d %0.3f", channel, $realtime);
            if (rst_n && bits > 0 && dac_code[6*channel +: 6] != last_code[6*channel +: 6]
                    && (bits - 1) % 8 != (channel + 7) % 8)
                misplaced = misplaced + 1;
        end
        last_code = dac_code;
    end

    always @(posedge pwrdn) $display("pwrdn_rise %0.3f", $realtime);
    always @(negedge pwrdn) $display("pwrdn_fall %0.3f", $realtime);
    always @(posedge done) $display("done_rise %0.3f", $realtime);

    task report;
        begin
            for (k = 0; k < 8; k = k + 1)
                $display("code %0d %0d %0d", k, dac_code[6*k +: 6], out_of_range[k]);
            $display("done %0d", done);
            $display("trim_search %0d", trim_search);
            $display("edges_asleep %0d", edges_asleep);
            $display("edges_after_done %0d", edges_after_done);
            $display("unknown %0d", unknown);
            $display("misplaced %0d", misplaced);
            $finish;
        end
    endtask

    always @(posedge done) #(linger_ns) report;

    initial #(end_ns) report;

endmodule
