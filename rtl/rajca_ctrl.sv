`timescale 1ns / 1ps

module rajca_ctrl (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dh,
    input  logic        dl,
    output logic        track1_n,
    output logic        track2_n,
    output logic        xfer2,
    output logic        conv1,
    output logic        conv2,
    output logic [9:0]  dout,
    output logic        dvalid,
    output logic [17:0] raw
);

    localparam logic [3:0] LAST = 4'd11;

    logic       rst_meta, rst_sync_n;
    logic [3:0] cycle;
    logic       complete;
    logic [2:0] slot;
    logic [1:0] dec_rise [4];
    logic [1:0] dec_fall [5];

    assign slot = cycle[2:0];

    // reset released on a rising edge, asserted at once
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            rst_meta   <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            rst_meta   <= 1'b1;
            rst_sync_n <= rst_meta;
        end
    end

    // sequencer and phase-2 modes; the track modes are active low, so that
    // every output of the block is low in reset
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            cycle  <= '0;
            track2_n <= 1'b0;
            xfer2  <= 1'b0;
            conv2  <= 1'b0;
        end else begin
            cycle  <= (cycle == LAST) ? 4'd0 : cycle + 4'd1;
            track2_n <= (cycle >= 4'd6) && (cycle < LAST);
            xfer2  <= (cycle == 4'd6);
            conv2  <= (cycle >= 4'd7) && (cycle < LAST);
        end
    end

    // phase-1 modes, half a cycle ahead of the phase they qualify
    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            track1_n <= 1'b0;
            conv1  <= 1'b0;
        end else begin
            track1_n <= (cycle >= 4'd7) && (cycle < LAST);
            conv1  <= (cycle >= 4'd7) && (cycle < LAST);
        end
    end

    // decisions of phase-1 ends, taken when the next phase 2 ends
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            for (int k = 0; k < 4; k++) dec_rise[k] <= 2'b00;
        end else if (cycle >= 4'd8) begin
            dec_rise[slot[1:0]] <= {dh, dl};
        end
    end

    // decisions of phase-2 ends, taken when the next phase 1 ends
    always_ff @(negedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            for (int k = 0; k < 5; k++) dec_fall[k] <= 2'b00;
        end else if (cycle >= 4'd8) begin
            dec_fall[slot[2:0]] <= {dh, dl};
        end else if (cycle == 4'd0) begin
            dec_fall[4] <= {dh, dl};
        end
    end

    // correction adder
    function automatic logic [9:0] correct(input logic [17:0] bits);
        logic signed [11:0] sum;
        sum = 12'sd512;
        for (int k = 0; k < 9; k++) begin
            if (bits[17 - 2 * k])
                sum = sum + (12'sd1 <<< (8 - k));
            else if (!bits[16 - 2 * k])
                sum = sum - (12'sd1 <<< (8 - k));
        end
        if (sum < 12'sd1)
            return 10'd1;
        else if (sum > 12'sd1023)
            return 10'd1023;
        else
            return sum[9:0];
    endfunction

    logic [17:0] decisions;
    assign decisions = {dec_fall[0], dec_rise[0], dec_fall[1], dec_rise[1], dec_fall[2],
                        dec_rise[2], dec_fall[3], dec_rise[3], dec_fall[4]};

    // output register on the edge that starts cycle 1
    always_ff @(posedge clk or negedge rst_sync_n) begin
        if (!rst_sync_n) begin
            complete <= 1'b0;
            dvalid   <= 1'b0;
            dout     <= '0;
            raw      <= '0;
        end else begin
            dvalid <= 1'b0;
            if (cycle == LAST) begin
                complete <= 1'b1;
            end else if (cycle == 4'd0 && complete) begin
                complete <= 1'b0;
                dvalid   <= 1'b1;
                dout     <= correct(decisions);
                raw      <= decisions;
            end
        end
    end

endmodule
