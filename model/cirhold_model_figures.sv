// ==============================================================================
// cirhold_model_figures.sv      access times and energy of the model
// ==============================================================================

`timescale 1ps / 1fs

module cirhold_model_figures;

    localparam real PS_PER_NS = 1000.0;
    localparam real PERIOD_NS = 20.0;

    logic        precharge_n     = 1'b0;
    logic        wordline_enable = 1'b0;
    logic        write_enable    = 1'b0;
    logic        tap_long        = 1'b0;
    logic [3:0]  address         = '0;
    logic [15:0] data            = '0;
    logic        done;
    logic        sense_enable;
    logic [15:0] dout;

    cirhold_model model (.*);

    real clock_edge_ns;
    real done_ns;
    real dout_ns;
    real access_fast_ns;
    real access_robust_ns;
    real split_fast_mv;
    real split_robust_mv;
    real write_ns;
    real elapsed_ns;

    // ==========================================================================
    // Sequencer stand-in
    // ==========================================================================
    // Outputs follow a clock edge and done after the sequencer's clock to
    // output, as the sequencer registers drive them.

    always @(posedge done) begin
        done_ns = $realtime / PS_PER_NS;
        #(model.clock_to_output_ns * PS_PER_NS);
        {precharge_n, wordline_enable, write_enable} = '0;
    end

    always @(dout)
        dout_ns = $realtime / PS_PER_NS;

    // One access from a clock edge, and the rest of its cycle
    task automatic access(input logic write, input logic long_tap, input logic [3:0] row, input logic [15:0] word);
        clock_edge_ns = $realtime / PS_PER_NS;
        done_ns       = -1.0;
        dout_ns       = -1.0;
        #(model.clock_to_output_ns * PS_PER_NS);
        {address, data, tap_long, write_enable} = {row, word, write | long_tap, write};
        {precharge_n, wordline_enable}          = 2'b11;
        #((PERIOD_NS - model.clock_to_output_ns) * PS_PER_NS);
        if (done_ns < clock_edge_ns)
            $fatal(1, "no done within %0.1f ns of the clock edge", PERIOD_NS);
        if (wordline_enable !== 1'b0)
            $fatal(1, "the word line is still enabled at the next clock edge");
    endtask

    // The measured access must be the model's own sum of its terms
    task automatic require_read(input logic [15:0] word);
        if (dout !== word || dout_ns < clock_edge_ns)
            $fatal(1, "read gave dout %h, expected %h", dout, word);
        if (dout_ns - clock_edge_ns - model.clock_to_output_ns - model.read_ns > 0.001
            || dout_ns - clock_edge_ns - model.clock_to_output_ns - model.read_ns < -0.001)
            $fatal(1, "dout came %0.4f ns after the edge, against %0.4f ns in the model's sum",
                   dout_ns - clock_edge_ns, model.clock_to_output_ns + model.read_ns);
    endtask

    // ==========================================================================
    // Write, fast read, robust read
    // ==========================================================================

    initial begin
        wait (model.loaded);
        #(PERIOD_NS * PS_PER_NS);

        // Write into word 3
        access(1'b1, 1'b0, 4'd3, 16'ha5a5);
        if (dout_ns >= clock_edge_ns)
            $fatal(1, "dout moved during a write");
        write_ns = done_ns - clock_edge_ns;

        // Fast read of word 3
        access(1'b0, 1'b0, 4'd3, 16'h0000);
        require_read(16'ha5a5);
        access_fast_ns = dout_ns - clock_edge_ns;
        split_fast_mv  = model.split_mv;

        // Robust read of word 12, which holds its power-up zero
        access(1'b0, 1'b1, 4'd12, 16'h0000);
        require_read(16'h0000);
        access_robust_ns = dout_ns - clock_edge_ns;
        split_robust_mv  = model.split_mv;

        if (model.reads != 2 || model.writes != 1 || model.errors != 0)
            $fatal(1, "model counted %0d reads, %0d writes and %0d errors", model.reads, model.writes, model.errors);
        model.account_leakage();
        elapsed_ns = $realtime / PS_PER_NS;

        $display("access_fast_ns = %.4f", access_fast_ns);
        $display("access_robust_ns = %.4f", access_robust_ns);
        $display("transistor_fast_ns = %.4f", access_fast_ns - model.clock_to_output_ns);
        $display("transistor_robust_ns = %.4f", access_robust_ns - model.clock_to_output_ns);
        $display("split_fast_mv = %.2f", split_fast_mv);
        $display("split_robust_mv = %.2f", split_robust_mv);
        $display("write_ns = %.4f", write_ns);
        $display("read_energy_pj = %.4f", model.energy_read_pj / model.reads);
        $display("write_energy_pj = %.4f", model.energy_write_pj / model.writes);
        $display("leakage_ua = %.6g", model.energy_leakage_pj / ((model.vdd_mv / 1000.0) * elapsed_ns * 1.0e-3));
        $finish(0);
    end

endmodule
