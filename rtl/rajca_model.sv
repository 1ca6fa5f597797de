`timescale 1ns / 1ps

module rajca_model #(
    // keep it above zero: a decision must change after the CLK edge at which
    // rajca_ctrl captures the one before, as over the 2 ns hold of the real path
    parameter real DECIDE_DELAY = 3.0
) (
    input  logic clk,
    input  real  vin,
    input  logic track1_n,
    input  logic track2_n,
    input  logic xfer2,
    input  logic conv1,
    input  logic conv2,
    output logic dh,
    output logic dl
);

    real vref;
    real transfer_gain, transfer_offset;
    real gain_a, offset_a, gain_b, offset_b;
    real settle_left;
    real threshold_hi, threshold_lo;
    real noise_rms;
    integer seed;

    real sample = 0.0;
    real out = 0.0;
    int  decision = 0;
    logic phase1_track = 1'b1, phase1_conv = 1'b0;
    logic phase2_xfer = 1'b0, phase2_conv = 1'b0;

    // parameters from the bench, none defaulted
    function automatic real required(input string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "rajca_model: no +%s", name);
        return value;
    endfunction

    initial begin
        vref            = required("vref");
        transfer_gain   = required("transfer_gain");
        transfer_offset = required("transfer_offset");
        gain_a          = required("gain_a");
        offset_a        = required("offset_a");
        gain_b          = required("gain_b");
        offset_b        = required("offset_b");
        settle_left     = required("settle_left");
        threshold_hi    = required("threshold_hi");
        threshold_lo    = required("threshold_lo");
        noise_rms       = required("noise_rms");
        if (!$value$plusargs("seed=%d", seed))
            $fatal(1, "rajca_model: no +seed");
        dh = 1'b0;
        dl = 1'b0;
    end

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // the output moves from where it was towards the target and stops short
    // by the fraction of the step that mdac_settle leaves after the phase
    function automatic real settle(input real from, input real target);
        return target + settle_left * (from - target);
    endfunction

    // 1.5-bit residue of one bank: gain*v - (gain - 1)*D*vref + offset
    function automatic real residue(input real v, input int d, input real gain, input real offset);
        return gain * v - (gain - 1.0) * d * vref + offset;
    endfunction

    function automatic int decide(input real v);
        if (v > threshold_hi) return 1;
        if (v > threshold_lo) return 0;
        return -1;
    endfunction

    // end of phase 1: bank B amplifies, or bank A tracks; bank A holds the
    // input when the transfer is already set for the coming phase 2
    always @(negedge clk) begin
        if (phase1_conv) begin
            out = settle(out, residue(out, decision, gain_b, offset_b));
        end else begin
            out = 0.0;
            if (phase1_track && xfer2 === 1'b1)
                sample = vin + noise_rms * gaussian();
        end
        phase2_xfer = xfer2;
        phase2_conv = conv2;
        decision = decide(out);
        #(DECIDE_DELAY) {dh, dl} = {decision == 1, decision >= 0};
    end

    // end of phase 2: transfer from an idle output, bank A amplifies, or idle
    always @(posedge clk) begin
        if (phase2_xfer) begin
            out = settle(0.0, transfer_gain * sample + transfer_offset);
        end else if (phase2_conv) begin
            out = settle(out, residue(out, decision, gain_a, offset_a));
        end else begin
            out = 0.0;
        end
        phase1_track = !track1_n;
        phase1_conv = conv1;
        decision = decide(out);
        #(DECIDE_DELAY) {dh, dl} = {decision == 1, decision >= 0};
    end

endmodule
