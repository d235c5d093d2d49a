// Ideal 9-bit back-end that quantises the residue and delivers it LATENCY clocks later.
`timescale 1ns / 1ps

module shira_backend #(
    parameter int LATENCY = 4  // conversion clocks, at least 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  real        res,
    output logic [8:0] word
);

    localparam real VREF = 0.5;

    logic [LATENCY-1:0][8:0] pipe;  // stage 0 captures at the conversion clock

    // word = floor((res + Vref) 256 / Vref), clamped so a residue at or beyond +-Vref never wraps
    function automatic logic [8:0] quantise(input real r);
        real code;
        code = $floor((r + VREF) * 256.0 / VREF);
        if (code < 0.0) return 9'd0;
        if (code > 511.0) return 9'd511;
        return 9'($rtoi(code));
    endfunction

    always @(posedge clk) begin
        if (!rst_n) begin
            pipe <= '0;
        end else begin
            pipe[0] <= quantise(res);
            for (int i = 1; i < LATENCY; i++) pipe[i] <= pipe[i-1];
        end
    end

    assign word = pipe[LATENCY-1];

endmodule
