// ==============================================================================
// sequencer_reset.sv      unknown sequencer outputs after reset
// ==============================================================================

`timescale 1ns / 1ps

module sequencer_reset;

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

    logic [24:0] outputs;
    logic [24:0] unknown;
    integer      seed;
    integer      unknowns;

    cirhold_sequencer dut (
        .clk             (clk),
        .launch_clk      (clk),
        .rst_n           (rst_n),
        .cs              (cs),
        .we              (we),
        .robust          (robust),
        .addr            (addr),
        .din             (din),
        .done            (done),
        .precharge_n     (precharge_n),
        .wordline_enable (wordline_enable),
        .write_enable    (write_enable),
        .tap_long        (tap_long),
        .address         (address),
        .data            (data),
        .late            (late)
    );

    assign outputs = {precharge_n, wordline_enable, write_enable, tap_long, address, data, late};

    initial begin
        seed    = 1;
        unknown = '0;

        // Reset with every other input unknown
        rst_n = 1'b0;
        {clk, cs, we, robust, addr, din, done} = 'x;
        #20;

        // Reset with a running clock and random inputs
        clk = 1'b0;
        repeat (8) begin
            {cs, we, robust, addr, din, done} = $random(seed);
            #5 clk = 1'b1;
            #5 clk = 1'b0;
        end

        // Release with cs low and the data inputs unknown
        {cs, done} = 2'b00;
        {we, robust, addr, din} = 'x;
        #2 rst_n = 1'b1;
        #3;

        // Idle cycles
        repeat (4) begin
            #5 clk = 1'b1;
            // x ^ x is x, so every bit that was ever unknown stays set
            #4 unknown = unknown | outputs ^ outputs;
            #1 clk = 1'b0;
        end

        unknowns = 0;
        for (int bit_index = 0; bit_index < 25; bit_index++) begin
            if (unknown[bit_index] !== 1'b0) begin
                unknowns = unknowns + 1;
            end
        end
        $display("unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
