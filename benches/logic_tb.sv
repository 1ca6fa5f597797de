`timescale 1ns / 1ps

module logic_tb;

    localparam real TCLK = 166.667;
    localparam real VREF = 1.0;
    localparam int  COUNT = 13;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       dh = 1'b0, dl = 1'b1;
    logic       track1_n, track2_n, xfer2, conv1, conv2, dvalid;
    logic [9:0] dout;
    logic [17:0] raw;

    rajca_ctrl dut (.*);

    real inputs [COUNT] = '{0.1289, -0.2563, 0.7254, -0.9613, 0.2477, 0.4831, -0.0347,
                            0.9548, -0.7421, -0.5107, -1.3, 1.3, 0.0};
    int  expected [$];
    int  failures = 0;
    int  unknowns = 0;
    int  converted = 0;
    int  next_input = 0;
    real vin = 0.0;
    real held = 0.0;
    real residue = 0.0;
    int  decision = 0;
    logic phase1_track, phase1_conv, phase2_track, phase2_xfer, phase2_conv;
    bit  running = 1'b0;

    always #(TCLK / 2) if (running) clk = ~clk;

    function automatic int ideal_code(real v);
        real scaled;
        int  code;
        scaled = 512.0 + v * 512.0;
        code = $rtoi($floor(scaled + 0.5));
        if (code < 1) code = 1;
        if (code > 1023) code = 1023;
        return code;
    endfunction

    function automatic int decide(real v);
        if (v > VREF / 4) return 1;
        if (v > -VREF / 4) return 0;
        return -1;
    endfunction

    // ideal mdac, one residue a phase
    always @(posedge clk) begin
        if (phase2_xfer) begin
            residue = held;
        end else if (phase2_conv) begin
            residue = 2.0 * residue - decision * VREF;
        end else begin
            residue = 0.0;
        end
        phase1_track = !track1_n;
        phase1_conv  = conv1;
        decision = decide(residue);
        #4 {dh, dl} = {decision == 1, decision >= 0};
    end

    always @(negedge clk) begin
        if (phase1_conv) begin
            residue = 2.0 * residue - decision * VREF;
        end else if (phase1_track) begin
            residue = 0.0;
        end
        // sampling instant at the end of the last tracking phase
        if (phase1_track && xfer2 === 1'b1) begin
            held = vin;
            expected.push_back(ideal_code(vin));
            next_input = next_input + 1;
            if (next_input < COUNT) vin = inputs[next_input];
        end
        phase2_track = !track2_n;
        phase2_xfer  = xfer2;
        phase2_conv  = conv2;
        decision = decide(residue);
        #4 {dh, dl} = {decision == 1, decision >= 0};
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
                    $display("logic_tb: code %0d, expected %0d", dout, want);
                    failures++;
                end
            end
        end else if (dvalid !== 1'b0) begin
            $display("logic_tb: DVALID unknown at %0t", $time);
            failures++;
        end
    end

    task automatic count_unknowns(string when);
        int bits;
        bits = 0;
        foreach (dout[i]) if (dout[i] !== 1'b0 && dout[i] !== 1'b1) bits++;
        foreach (raw[i]) if (raw[i] !== 1'b0 && raw[i] !== 1'b1) bits++;
        if ($isunknown({track1_n, track2_n, xfer2, conv1, conv2, dvalid}))
            bits += $countbits({track1_n, track2_n, xfer2, conv1, conv2, dvalid}, 1'bx, 1'bz);
        if (bits != 0) $display("logic_tb: %0d unknown output bits %s", bits, when);
        unknowns += bits;
    endtask

    initial begin
        phase1_track = 1'b1; phase1_conv = 1'b0;
        phase2_track = 1'b1; phase2_xfer = 1'b0; phase2_conv = 1'b0;
        vin = inputs[0];

        // power-up, then reset with the clock stopped
        #5 rst_n = 1'b0;
        #5 count_unknowns("in reset, clock stopped");

        // reset held with the clock running
        running = 1'b1;
        repeat (30) @(posedge clk);
        count_unknowns("in reset, clock running");
        if (dvalid !== 1'b0) failures++;

        rst_n = 1'b1;
        repeat (3) @(posedge clk);
        count_unknowns("after reset");

        fork
            wait (converted == COUNT);
            #((COUNT + 4) * 12 * TCLK);
        join_any
        disable fork;
        if (converted != COUNT) begin
            $display("logic_tb: %0d of %0d conversions seen", converted, COUNT);
            failures += COUNT - converted;
        end

        // reset in mid-conversion: no DVALID until a whole conversion follows
        repeat (5) @(posedge clk);
        rst_n = 1'b0;
        #3 count_unknowns("after a reset in mid-conversion");
        expected.delete();
        repeat (2) @(posedge clk);
        rst_n = 1'b1;
        repeat (11) begin
            @(posedge clk);
            #1 if (dvalid !== 1'b0) begin
                $display("logic_tb: DVALID within the first conversion after reset");
                failures++;
            end
        end

        // stopped clock
        running = 1'b0;
        #(10 * TCLK);
        if (dvalid !== 1'b0) begin
            $display("logic_tb: DVALID high with the clock stopped");
            failures++;
        end

        $display("failures = %0d", failures);
        $display("reset_unknowns = %0d", unknowns);
        $display("conversions = %0d", converted);
        $finish;
    end

endmodule
