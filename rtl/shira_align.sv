// Delay alignment and overlap-add of the stage's code with the back-end word.
module shira_align #(
    parameter int LATENCY = 4  // back-end latency in conversion clocks, at least 1
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       dhi,
    input  logic       dlo,
    input  logic [8:0] word,
    output logic [9:0] out,
    output logic       valid
);

    // The code passes through exactly LATENCY registers, as many as the back-end word does,
    // so code(n) and word(n) meet at the adder.
    logic [LATENCY-1:0][1:0] code_delay;  // {dhi, dlo}, stage 0 captures at the conversion clock
    logic [LATENCY:0]        valid_delay;  // one more stage for the output register
    logic [1:0]              code;

    assign code = {1'b0, code_delay[LATENCY-1][1]} + {1'b0, code_delay[LATENCY-1][0]};

    // CODE DELAY LINE
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            code_delay <= '0;
        end else begin
            code_delay[0] <= {dhi, dlo};
            for (int i = 1; i < LATENCY; i++) code_delay[i] <= code_delay[i-1];
        end
    end

    // OVERLAP-ADD
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            out <= '0;
        end else begin
            out <= {code, 8'b0} + {1'b0, word};
        end
    end

    // VALID FLAG
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            valid_delay <= '0;
        end else begin
            valid_delay <= {valid_delay[LATENCY-1:0], 1'b1};
        end
    end

    assign valid = valid_delay[LATENCY];

endmodule
