// Reset testbench that counts unknown bits of the outputs and the back-end's registers at every clock.
`timescale 1ns / 1ps

module tb_reset #(
    parameter int     LATENCY      = 4,
    parameter int     RESET_CLOCKS = 2,  // fewer than LATENCY, see below
    parameter int     AFTER_CLOCKS = 12,
    parameter integer RANDOM_SEED  = 3
);

    localparam real T_CONV = 50.0;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0;
    logic       dhi, dlo, valid;
    real        res;
    logic [8:0] word;
    logic [9:0] out;

    int     edge_count = 0;
    int     clocks_checked = 0;
    int     unknowns = 0;
    integer random_state = RANDOM_SEED;

    shira_stage stage (.clk(clk), .vin(vin), .dhi(dhi), .dlo(dlo), .res(res));

    shira_backend #(.LATENCY(LATENCY)) backend (.clk(clk), .rst_n(rst_n), .res(res), .word(word));

    shira_align #(.LATENCY(LATENCY)) dut (
        .clk(clk), .rst_n(rst_n), .dhi(dhi), .dlo(dlo), .word(word), .out(out), .valid(valid)
    );

    always #(T_CONV / 2.0) clk = ~clk;

    function automatic int unknown_bits(input logic [1023:0] bits, input int width);
        int n = 0;
        for (int i = 0; i < width; i++) if (bits[i] !== 1'b0 && bits[i] !== 1'b1) n++;
        return n;
    endfunction

    // DRIVE
    always @(posedge clk) begin
        edge_count++;
        vin = $dist_uniform(random_state, -600000, 600000) * 1.0e-6;
    end

    // Reset is released while the delay lines still hold their reset values, so an unreset stage
    // reaches out as unknown instead of being flushed by known data.
    always @(negedge clk) if (edge_count == RESET_CLOCKS) rst_n = 1'b1;

    // CHECK
    always @(negedge clk) begin
        if (edge_count >= 1) begin
            int n;
            n = unknown_bits(out, $bits(out)) + unknown_bits(valid, 1)
                + unknown_bits(backend.pipe, $bits(backend.pipe));
            if (n > 0) $display("edge %0d: %0d unknown bits (out %b valid %b)", edge_count, n, out, valid);
            unknowns += n;
            clocks_checked++;
        end
        if (edge_count == RESET_CLOCKS + LATENCY + AFTER_CLOCKS) begin
            $display("clocks_checked = %0d", clocks_checked);
            $display("reset_unknowns = %0d", unknowns);
            $finish;
        end
    end

endmodule
