// Self-checking testbench of the alignment RTL against an ideal 10-bit quantisation of vin.
`timescale 1ns / 1ps

module tb_check #(
    parameter int     LATENCY       = 4,
    parameter int     RESET_CLOCKS  = 3,
    parameter int     RAMP_POINTS   = 4097,  // quarter-code steps across full scale
    parameter int     RANDOM_POINTS = 2000,
    parameter integer RANDOM_SEED   = 7,
    parameter real    eps           = 0.0,
    parameter real    tau_ns        = 1.0e-3,
    parameter real    sr_v_per_ns   = 1.0e3,
    parameter real    off_hi        = 0.0,
    parameter real    off_lo        = 0.0,
    parameter real    v_os          = 0.0,
    parameter real    noise_v       = 0.0,
    parameter integer seed          = 1
);

    localparam real VREF      = 0.5;
    localparam real T_CONV    = 50.0;
    localparam int  MAX_STIMS = RAMP_POINTS + RANDOM_POINTS + 64;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        vin = 0.0;
    logic       dhi, dlo, valid;
    real        res;
    logic [8:0] word;
    logic [9:0] out;

    real    stims [0:MAX_STIMS-1];
    int     stim_count = 0;
    int     edge_count = 0;
    int     checked = 0;
    int     mismatches = 0;
    int     valid_errors = 0;
    integer random_state = RANDOM_SEED;

    shira_stage #(
        .eps(eps), .tau_ns(tau_ns), .sr_v_per_ns(sr_v_per_ns), .off_hi(off_hi), .off_lo(off_lo),
        .v_os(v_os), .noise_v(noise_v), .seed(seed)
    ) stage (.clk(clk), .vin(vin), .dhi(dhi), .dlo(dlo), .res(res));

    shira_backend #(.LATENCY(LATENCY)) backend (.clk(clk), .rst_n(rst_n), .res(res), .word(word));

    shira_align #(.LATENCY(LATENCY)) dut (
        .clk(clk), .rst_n(rst_n), .dhi(dhi), .dlo(dlo), .word(word), .out(out), .valid(valid)
    );

    always #(T_CONV / 2.0) clk = ~clk;

    // floor((vin + Vref) 1024 / (2 Vref)), clamped to 0..1023
    function automatic int expected_code(input real v);
        real code;
        code = $floor((v + VREF) * 1024.0 / (2.0 * VREF));
        if (code < 0.0) return 0;
        if (code > 1023.0) return 1023;
        return $rtoi(code);
    endfunction

    task automatic add(input real v);
        stims[stim_count] = v;
        stim_count++;
    endtask

    task automatic add_around(input real v);
        add(v - 1.0e-6);
        add(v);
        add(v + 1.0e-6);
    endtask

    // STIMULI
    initial begin
        for (int i = 0; i < RAMP_POINTS; i++) add(-VREF + 2.0 * VREF * i / (RAMP_POINTS - 1));
        for (int i = 0; i < RANDOM_POINTS; i++) add($dist_uniform(random_state, -500000, 500000) * 1.0e-6);

        // full scale, nominal and actual thresholds, mid-scale
        add_around(+VREF);
        add_around(-VREF);
        add_around(+VREF / 4.0);
        add_around(-VREF / 4.0);
        add_around(+VREF / 4.0 + off_hi);
        add_around(-VREF / 4.0 + off_lo);
        add_around(0.0);

        // over-range: the expected code is the clamp
        add(+0.6);
        add(-0.6);
        add(+0.7);
        add(-0.7);
        add(+0.6);
    end

    // conversion k (started at edge k) reaches out at edge k + LATENCY + 1
    function automatic real stim_of(input int k);
        int i;
        i = k - RESET_CLOCKS;
        return (i >= 0 && i < stim_count) ? stims[i] : 0.0;
    endfunction

    // DRIVE
    always @(posedge clk) begin
        edge_count++;
        vin = stim_of(edge_count);
        if (edge_count > RESET_CLOCKS + stim_count + LATENCY + 2) begin
            $display("stimuli = %0d", stim_count);
            $display("checked = %0d", checked);
            $display("mismatches = %0d", mismatches);
            $display("valid_errors = %0d", valid_errors);
            $display("failures = %0d", mismatches + valid_errors);
            $finish;
        end
    end

    always @(negedge clk) if (edge_count == RESET_CLOCKS) rst_n = 1'b1;

    // CHECK
    always @(negedge clk) begin
        int k, want, got;
        k = edge_count - LATENCY - 1;
        if (edge_count > 0 && k < RESET_CLOCKS && valid !== 1'b0) begin
            valid_errors++;
            $display("edge %0d: valid %b before the first output", edge_count, valid);
        end
        if (k >= RESET_CLOCKS && k < RESET_CLOCKS + stim_count) begin
            want = expected_code(stim_of(k));
            got = out;
            checked++;
            if (valid !== 1'b1) begin
                valid_errors++;
                $display("edge %0d: valid %b for conversion %0d", edge_count, valid, k);
            end else if ($isunknown(out) || got > want + 1 || got < want - 1) begin
                mismatches++;
                if (mismatches <= 10)
                    $display("conversion %0d: vin %.6f out %0d expected %0d", k, stim_of(k), out, want);
            end
        end
    end

endmodule
