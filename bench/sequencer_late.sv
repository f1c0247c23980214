// ==============================================================================
// sequencer_late.sv      refused accesses raise late
// ==============================================================================

`timescale 1ns / 1ps

module sequencer_late;

    logic        clk;
    logic        rst_n;
    logic        cs;
    logic        we;
    logic        robust;
    logic [3:0]  addr;
    logic [15:0] din;
    logic        done;
    logic        precharge_n;
    logic        wordline_enable;
    logic        write_enable;
    logic        tap_long;
    logic [3:0]  address;
    logic [15:0] data;
    logic        late;

    integer      failures;

    cirhold_sequencer dut (.launch_clk(clk), .*);

    // Clock edge, then a check 1 ns after it
    task automatic cycle(input logic want_late, input logic want_wordline, input logic [3:0] want_address,
                         input integer step);
        #5 clk = 1'b1;
        #1;
        if (late !== want_late || wordline_enable !== want_wordline || address !== want_address) begin
            failures = failures + 1;
            $display("step %0d: late %b, wordline_enable %b, address %0d; expected %b, %b, %0d",
                     step, late, wordline_enable, address, want_late, want_wordline, want_address);
        end
        #4 clk = 1'b0;
    endtask

    // done pulse in the middle of the low clock phase
    task automatic done_pulse;
        #1 done = 1'b1;
        #2 done = 1'b0;
    endtask

    initial begin
        failures = 0;
        {clk, cs, we, robust, addr, din, done} = '0;
        rst_n = 1'b0;
        #12 rst_n = 1'b1;

        // Write to word 3, which starts
        {cs, we, addr, din} = {1'b1, 1'b1, 4'd3, 16'h1234};
        cycle(1'b0, 1'b1, 4'd3, 1);

        // Read of word 5 while the write still runs, which is refused
        {cs, we, addr} = {1'b1, 1'b0, 4'd5};
        cycle(1'b1, 1'b1, 4'd3, 2);

        // Read of word 6 with done still high across the edge, also refused.
        // The address register loads while the word line stays low.
        #1 done = 1'b1;
        addr = 4'd6;
        cycle(1'b1, 1'b0, 4'd6, 3);
        done = 1'b0;

        // The repeated read starts and clears late
        cycle(1'b0, 1'b1, 4'd6, 4);
        done_pulse();

        // Idle edge after a finished access
        cs = 1'b0;
        cycle(1'b0, 1'b0, 4'd6, 5);

        // Idle edge while an access runs is no refusal
        {cs, addr} = {1'b1, 4'd9};
        cycle(1'b0, 1'b1, 4'd9, 6);
        cs = 1'b0;
        cycle(1'b0, 1'b1, 4'd9, 7);

        // Reset clears a pending late
        cs = 1'b1;
        cycle(1'b1, 1'b1, 4'd9, 8);
        rst_n = 1'b0;
        #1;
        if (late !== 1'b0) begin
            failures = failures + 1;
            $display("step 9: late %b after reset", late);
        end

        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
