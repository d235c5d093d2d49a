// Testbench that prints the stage model's residue at the read instant and three earlier ones.
`timescale 1ns / 1ps

module tb_fit;

    // model parameters, set from the block simulations by benches/model_fit.py
    parameter real eps         = 0.0;
    parameter real tau_ns      = 1.0e-3;
    parameter real sr_v_per_ns = 1.0e3;
    parameter real off_hi      = 0.0;
    parameter real off_lo      = 0.0;
    parameter real v_os        = 0.0;

    localparam real T_1 = 28.0;
    localparam real T_2 = 31.0;
    localparam real T_3 = 35.0;
    localparam real T_READ = 48.4;

    logic clk = 1'b0;
    real  vin = 0.0;
    logic dhi_f, dlo_f, dhi_i, dlo_i;
    real  res_f, res_i;

    // the model with the block simulations' parameters, and an ideal one (the defaults)
    shira_stage #(
        .eps(eps), .tau_ns(tau_ns), .sr_v_per_ns(sr_v_per_ns), .off_hi(off_hi), .off_lo(off_lo),
        .v_os(v_os), .noise_v(0.0)
    ) fitted (.clk(clk), .vin(vin), .dhi(dhi_f), .dlo(dlo_f), .res(res_f));

    shira_stage ideal (.clk(clk), .vin(vin), .dhi(dhi_i), .dlo(dlo_i), .res(res_i));

    // one input a line in points.txt (volts, differential)
    integer file, status;
    real    v;
    initial begin
        file = $fopen("points.txt", "r");
        if (file == 0) begin
            $display("ERROR: can't open points.txt");
            $finish;
        end
        status = $fscanf(file, "%f", v);
        while (status == 1) begin
            $display("MODEL fit %0.9f %0d %0.9f %0.9f %0.9f %0.9f", v, fitted.decision(v),
                     fitted.residue_at(v, T_1), fitted.residue_at(v, T_2), fitted.residue_at(v, T_3),
                     fitted.residue_at(v, T_READ));
            $display("MODEL ideal %0.9f %0d %0.9f %0.9f %0.9f %0.9f", v, ideal.decision(v),
                     ideal.residue_at(v, T_1), ideal.residue_at(v, T_2), ideal.residue_at(v, T_3),
                     ideal.residue_at(v, T_READ));
            status = $fscanf(file, "%f", v);
        end
        $fclose(file);
        $display("DONE");
        $finish;
    end

endmodule
