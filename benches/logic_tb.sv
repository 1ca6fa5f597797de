`timescale 1ns / 1ps

module logic_tb;

    localparam real TCLK = 166.667;
    localparam real MARGIN_LSB = 0.01;
    localparam int  COUNT = 24;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       dh, dl;
    logic       track1_n, track2_n, xfer2, conv1, conv2, dvalid;
    logic [9:0] dout;
    logic [17:0] raw;
    real        vin = 0.0;

    rajca_ctrl dut (.*);
    rajca_model model (.*);

    // every input has a D9 other than the one before it
    real inputs [COUNT] = '{
        // each change of D9
        0.6177, -0.8267, 0.35, -0.4068, 0.8809, -0.1392, 0.07,
        // beyond each end of full scale, then an ordinary input
        -1.1, 0.5307, 1.1, -0.6191,
        // spread over the range, both clipped ends
        0.1289, -0.2563, 0.7254, -0.9613, 0.2477, 0.4831, -0.0347,
        0.9548, -0.7421, -0.5107, -1.3, 1.3, 0.0};

    real   vref;
    int    expected [$];
    int    failures = 0;
    int    unknowns = 0;
    int    converted = 0;
    int    next_input = 0;
    int    previous;
    logic [1:0] last_d9;
    bit    running = 1'b0;
    bit    watching = 1'b0;
    string holding = "";

    always #(TCLK / 2) if (running) clk = ~clk;

    function automatic int ideal_code(real v);
        int code;
        code = $rtoi($floor(512.0 + v * 512.0 / vref + 0.5));
        if (code < 1) code = 1;
        if (code > 1023) code = 1023;
        return code;
    endfunction

    function automatic real boundary_distance(real v);
        real scaled, distance;
        scaled = v * 512.0 / vref;
        distance = scaled - $floor(scaled) - 0.5;
        return distance < 0.0 ? -distance : distance;
    endfunction

    // sampling instant, where the model takes vin
    always @(negedge clk) begin
        if (xfer2 === 1'b1) begin
            expected.push_back(ideal_code(vin));
            next_input = next_input + 1;
            if (next_input < COUNT) vin <= inputs[next_input];
        end
    end

    // checks on every data word
    always @(posedge clk) begin
        #1;
        if (dvalid === 1'b1) begin
            if (expected.size() == 0) begin
                $display("logic_tb: DVALID with no conversion pending at %0t", $time);
                failures++;
            end else begin
                int want;
                want = expected.pop_front();
                converted++;
                if (dout !== want) begin
                    $display("logic_tb: code %0d, expected %0d (conversion %0d)", dout, want, converted);
                    failures++;
                end
                if (converted > 1 && converted <= COUNT && raw[1:0] === last_d9) begin
                    $display("logic_tb: conversion %0d repeats the D9 before it", converted);
                    failures++;
                end
                last_d9 = raw[1:0];
            end
        end else if (dvalid !== 1'b0) begin
            $display("logic_tb: DVALID unknown at %0t", $time);
            failures++;
        end
    end

    task automatic count_unknowns(string when);
        int bits;
        bits = $countbits({track1_n, track2_n, xfer2, conv1, conv2, dvalid, dout, raw}, 1'bx, 1'bz);
        if (bits != 0) $display("logic_tb: %0d unknown output bits %s", bits, when);
        unknowns += bits;
    endtask

    always @(track1_n, track2_n, xfer2, conv1, conv2, dvalid, dout, raw)
        if (watching) count_unknowns($sformatf("at %0t", $time));

    // dvalid low in reset and with the clock stopped
    task automatic hold(string why);
        holding = why;
        if (dvalid !== 1'b0) begin
            $display("logic_tb: DVALID %b %s at %0t", dvalid, why, $time);
            failures++;
        end
    endtask

    always @(dvalid)
        if (holding != "" && dvalid !== 1'b0) begin
            $display("logic_tb: DVALID %b %s at %0t", dvalid, holding, $time);
            failures++;
        end

    initial begin
        if (!$value$plusargs("vref=%f", vref)) $fatal(1, "logic_tb: no +vref");
        vin = inputs[0];

        // an input this close to a code boundary has no exact expected code
        foreach (inputs[i])
            if (boundary_distance(inputs[i]) < MARGIN_LSB) begin
                $display("logic_tb: input %.4f V within %.2f LSB of a code boundary", inputs[i], MARGIN_LSB);
                failures++;
            end

        // power-up, then reset with the clock stopped
        #5 rst_n = 1'b0;
        #5 count_unknowns("in reset, clock stopped");
        watching = 1'b1;
        hold("in reset");

        // reset held with the clock running
        running = 1'b1;
        repeat (30) @(posedge clk);
        holding = "";
        rst_n = 1'b1;

        fork
            wait (converted == COUNT);
            #((COUNT + 4) * 12 * TCLK);
        join_any
        disable fork;
        if (converted != COUNT) begin
            $display("logic_tb: %0d of %0d conversions seen", converted, COUNT);
            failures += COUNT - converted;
        end

        // reset during the DVALID pulse of the last word
        #10 rst_n = 1'b0;
        #1 hold("in reset");
        expected.delete();
        repeat (2) @(posedge clk);
        holding = "";
        rst_n = 1'b1;

        // no DVALID before the first whole conversion after reset, then its code
        previous = converted;
        repeat (12) begin
            @(posedge clk);
            #1 if (dvalid !== 1'b0) begin
                $display("logic_tb: DVALID within the first conversion after reset");
                failures++;
            end
        end
        repeat (4) @(posedge clk);
        #2 if (converted != previous + 1) begin
            $display("logic_tb: no conversion after the reset");
            failures++;
        end

        // clock stopped in mid-conversion
        repeat (4) @(posedge clk);
        running = 1'b0;
        hold("with the clock stopped");
        #(20 * TCLK);
        count_unknowns("with the clock stopped");

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $display("conversions = %0d", converted);
        $finish;
    end

endmodule
