// Coherent-tone testbench of the stage model, the ideal back-end and the correction RTL.
`timescale 1ns / 1ps

module tb_tone;

    // model parameters, set from the block simulations by benches/model.py
    parameter real    eps         = 0.0;
    parameter real    tau_ns      = 1.0e-3;
    parameter real    sr_v_per_ns = 1.0e3;
    parameter real    off_hi      = 0.0;
    parameter real    off_lo      = 0.0;
    parameter real    v_os        = 0.0;
    parameter real    noise_v     = 0.0;
    parameter integer seed        = 1;

    // tone: 1921 periods in 4096 samples at 20 MS/s, 1.0 Vpp differential
    parameter integer N_SAMPLES = 4096;
    parameter integer N_PERIODS = 1921;
    parameter real    AMPLITUDE = 0.5;
    localparam real   T_CONV    = 50.0;
    localparam real   T_SAMPLE  = 23.5;
    localparam integer LATENCY  = 4;
    localparam integer N_RESET  = 3;

    localparam real PI = 3.14159265358979323846;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0;
    logic       dhi, dlo;
    real        res;
    logic [8:0] word;
    logic [9:0] out;
    logic       valid;

    shira_stage #(
        .eps(eps), .tau_ns(tau_ns), .sr_v_per_ns(sr_v_per_ns), .off_hi(off_hi), .off_lo(off_lo),
        .v_os(v_os), .noise_v(noise_v), .seed(seed)
    ) stage (.clk(clk), .vin(vin), .dhi(dhi), .dlo(dlo), .res(res));

    shira_backend #(.LATENCY(LATENCY)) backend (.clk(clk), .rst_n(rst_n), .res(res), .word(word));

    shira_align #(.LATENCY(LATENCY)) align (
        .clk(clk), .rst_n(rst_n), .dhi(dhi), .dlo(dlo), .word(word), .out(out), .valid(valid)
    );

    always #(T_CONV / 2.0) clk = ~clk;

    // INPUT
    // each conversion's input is set 1 ns after its clock, before the model samples it at 23.5 ns
    integer conversion = 0;
    always @(posedge clk) begin
        #1.0 vin = AMPLITUDE * $sin(2.0 * PI * N_PERIODS * conversion / N_SAMPLES);
        conversion = conversion + 1;
    end

    // OUTPUT
    integer taken = 0;
    initial begin
        repeat (N_RESET) @(posedge clk);
        #1.0 rst_n = 1'b1;
        while (taken < N_SAMPLES) begin
            @(posedge clk);
            #2.0;
            if (valid) begin
                if ($isunknown(out)) begin
                    $display("ERROR: unknown output code at conversion %0d", conversion);
                    $finish;
                end
                $display("CODE %0d %0d", taken, out);
                taken = taken + 1;
            end
        end
        $display("DONE %0d", taken);
        $finish;
    end

endmodule
