`timescale 1ns / 1ps

module model_tb;

    // a period of whole picoseconds keeps the sampling instants exactly
    // 12 periods apart, so the sine stays coherent over the record
    localparam real TCLK = 166.666;
    localparam real PI = 3.14159265358979323846;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       track1_n, track2_n, xfer2, conv1, conv2, dh, dl, dvalid;
    logic [9:0] dout;
    logic [17:0] raw;
    real        vin = 0.0;

    string stimulus, codes_path;
    real   amplitude, cycles, samples, start, stop;
    int    conversions, seen = 0, file;
    real   frequency, slope, t_start;
    real   levels[];
    int    level = 0;

    rajca_ctrl ctrl (.*);
    rajca_model model (.*);

    always #(TCLK / 2) clk = ~clk;

    // input for the falling edge ahead, where bank A holds it
    always @(posedge clk) begin
        real t;
        t = $realtime + TCLK / 2 - t_start;
        if (stimulus == "sine")
            vin <= amplitude * $sin(2.0 * PI * frequency * t + 0.3);
        else if (stimulus == "ramp")
            vin <= start + slope * t;
    end

    // the model reads vin only on the edge that ends phase 7.1, so the next
    // level follows once the transfer that carries the sample has ended
    always @(posedge clk) begin
        if (stimulus == "levels" && xfer2 === 1'b1 && level + 1 < conversions) begin
            level++;
            vin <= levels[level];
        end
    end

    always @(posedge clk) begin
        #1;
        if (dvalid === 1'b1) begin
            $fdisplay(file, "%0d", dout);
            seen++;
        end else if (dvalid !== 1'b0) begin
            $fatal(1, "model_tb: DVALID unknown at %0t", $time);
        end
    end

    initial begin
        if (!$value$plusargs("name=%s", stimulus)) $fatal(1, "model_tb: no +name");
        if (!$value$plusargs("codes=%s", codes_path)) $fatal(1, "model_tb: no +codes");
        if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "model_tb: no +conversions");
        t_start = 0.0;
        if (stimulus == "sine") begin
            if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model_tb: no +amplitude");
            if (!$value$plusargs("cycles=%f", cycles)) $fatal(1, "model_tb: no +cycles");
            if (!$value$plusargs("samples=%f", samples)) $fatal(1, "model_tb: no +samples");
            frequency = cycles / (samples * 12.0 * TCLK);
        end else if (stimulus == "ramp") begin
            if (!$value$plusargs("start=%f", start)) $fatal(1, "model_tb: no +start");
            if (!$value$plusargs("stop=%f", stop)) $fatal(1, "model_tb: no +stop");
        end else if (stimulus == "levels") begin
            // one DC level a conversion, +level0 to +levelN-1
            levels = new[conversions];
            foreach (levels[k]) begin
                real value;
                if (!$value$plusargs($sformatf("level%0d=%%f", k), value))
                    $fatal(1, "model_tb: no +level%0d", k);
                levels[k] = value;
            end
            vin = levels[0];
        end else begin
            $fatal(1, "model_tb: unknown stimulus %s", stimulus);
        end
        file = $fopen(codes_path, "w");
        if (file == 0) $fatal(1, "model_tb: cannot write %s", codes_path);

        // reset, then the ramp starts with the first conversion
        repeat (4) @(posedge clk);
        rst_n = 1'b1;
        t_start = $realtime;
        slope = (stop - start) / (conversions * 12.0 * TCLK);

        wait (seen == conversions);
        $fclose(file);
        $display("model_tb: done, %0d codes", seen);
        $finish;
    end

endmodule
