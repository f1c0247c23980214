// ==============================================================================
// logic_bench.sv      self-checking sequencer bench around the model
// ==============================================================================

`timescale 1ps / 1fs

module logic_bench;

    localparam real PS_PER_NS   = 1000.0;
    localparam real FAST_NS     = 10.0;
    localparam real ROBUST_NS   = 20.0;
    localparam real ROUNDING_NS = 1.0e-6;

    // Pins
    logic        clk;
    logic        rst_n;
    logic        cs;
    logic        we;
    logic        robust;
    logic [3:0]  addr;
    logic [15:0] din;

    // Sequencer outputs
    logic        precharge_n;
    logic        wordline_enable;
    logic        write_enable;
    logic        tap_long;
    logic [3:0]  address;
    logic [15:0] data;
    logic        late;

    // Model outputs
    logic        done;
    logic        sense_enable;
    logic [15:0] dout;

    // ==========================================================================
    // Sequencer and model
    // ==========================================================================

    cirhold_sequencer sequencer (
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

    // The RTL has no delay of its own, so its outputs reach the model after the
    // corner's clock to output. The clear from done takes the same delay, which
    // is longer than OpenSTA's clear to output at every corner.
    logic [23:0] sequencer_outputs;
    logic [23:0] delayed;
    logic [23:0] delayed_before;

    assign sequencer_outputs = {precharge_n, wordline_enable, write_enable, tap_long, address, data};

    always @(sequencer_outputs)
        delayed <= #(model.clock_to_output_ns * PS_PER_NS) sequencer_outputs;

    wire        delayed_precharge_n     = delayed[23];
    wire        delayed_wordline_enable = delayed[22];
    wire        delayed_write_enable    = delayed[21];
    wire        delayed_tap_long        = delayed[20];
    wire [3:0]  delayed_address         = delayed[19:16];
    wire [15:0] delayed_data            = delayed[15:0];

    cirhold_model model (
        .precharge_n     (delayed_precharge_n),
        .wordline_enable (delayed_wordline_enable),
        .write_enable    (delayed_write_enable),
        .tap_long        (delayed_tap_long),
        .address         (delayed_address),
        .data            (delayed_data),
        .done            (done),
        .sense_enable    (sense_enable),
        .dout            (dout)
    );

    // ==========================================================================
    // Checks
    // ==========================================================================

    integer checks    = 0;
    integer failures  = 0;
    integer unknowns  = 0;
    bit     armed     = 1'b0;

    task automatic check(input bit condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            $display("failure at %0.3f ns: %s", $realtime / PS_PER_NS, message);
        end
    endtask

    // Reference memory, zero at power-up as in the model
    logic [15:0] reference [0:15];

    // Latest access started by the sequencer
    bit          open_access = 1'b0;
    bit          access_write;
    logic [3:0]  access_row;
    logic [15:0] access_word;
    real         access_edge_ns;
    integer      done_rises;
    integer      sense_rises;
    integer      dout_changes;

    task automatic close_access;
        if (open_access) begin
            check(done_rises == 1, $sformatf("access of %0.1f ns: done rose %0d times", access_edge_ns, done_rises));
            check(done === 1'b0 && delayed_wordline_enable === 1'b0,
                  $sformatf("access of %0.1f ns still running at the next edge", access_edge_ns));
            if (access_write) begin
                check(sense_rises == 0, $sformatf("write of %0.1f ns fired sense_enable", access_edge_ns));
                check(dout_changes == 0, $sformatf("write of %0.1f ns moved dout", access_edge_ns));
            end else begin
                check(sense_rises == 1,
                      $sformatf("read of %0.1f ns fired sense_enable %0d times", access_edge_ns, sense_rises));
                check(dout_changes <= 1,
                      $sformatf("read of %0.1f ns moved dout %0d times", access_edge_ns, dout_changes));
                check(dout === access_word, $sformatf("read of word %0d at %0.1f ns gave %h, expected %h",
                                                      access_row, access_edge_ns, dout, access_word));
            end
            open_access = 1'b0;
        end
    endtask

    // --------------------------------------------------------------------------
    // Unknown outputs after reset
    // --------------------------------------------------------------------------
    // An XOR reduction is unknown if any bit is, and is used because Icarus's
    // $isunknown reports a fully known vector wider than 32 bits as unknown.

    always @(sequencer_outputs or late or delayed or done or sense_enable or dout) begin
        if (armed && ^{sequencer_outputs, late, delayed, done, sense_enable, dout} === 1'bx) begin
            unknowns++;
            check(1'b0, "unknown output");
        end
    end

    // --------------------------------------------------------------------------
    // Control order at the model
    // --------------------------------------------------------------------------
    // Precharge is released before or with the word line and restored with or
    // after its fall. write_enable lies inside the word line, rising with it.
    // Address, data and tap hold while the word line is enabled.

    realtime wordline_rise;
    bit      pulse_write;
    bit      done_in_pulse;
    real     width_ns;

    always @(delayed) begin
        if (armed) begin
            check(!(delayed_wordline_enable === 1'b1 && delayed_precharge_n !== 1'b1),
                  "word line enabled with precharge on");
            check(!(delayed_write_enable === 1'b1 && delayed_wordline_enable !== 1'b1),
                  "write_enable without the word line");
            if (delayed_before[22] === 1'b1)
                check(delayed_before[20:0] === delayed[20:0], "tap, address or data moved under the word line");

            // Word line rise
            if (delayed_before[22] !== 1'b1 && delayed_wordline_enable === 1'b1) begin
                wordline_rise = $realtime;
                pulse_write   = delayed_write_enable;
                done_in_pulse = 1'b0;
            end
            if (delayed_before[21] !== 1'b1 && delayed_write_enable === 1'b1)
                check(wordline_rise == $realtime, "write_enable rose apart from the word line");

            // Word line fall
            if (delayed_before[22] === 1'b1 && delayed_wordline_enable !== 1'b1) begin
                width_ns = ($realtime - wordline_rise) / PS_PER_NS;
                check(done_in_pulse, "word line dropped before done");
                if (pulse_write)
                    check(width_ns >= model.done_write_ns - ROUNDING_NS,
                          $sformatf("write word line of %0.3f ns, shorter than done_write_ns of %0.3f ns",
                                    width_ns, model.done_write_ns));
            end
        end
        delayed_before = delayed;
    end

    // --------------------------------------------------------------------------
    // Timer outputs
    // --------------------------------------------------------------------------

    always @(posedge done) begin
        if (armed) begin
            done_rises++;
            done_in_pulse = 1'b1;
            check(delayed_wordline_enable === 1'b1, "done rose with no word line enabled");
        end
    end

    always @(posedge sense_enable) begin
        if (armed) begin
            sense_rises++;
            check(delayed_wordline_enable === 1'b1 && delayed_write_enable === 1'b0,
                  "sense_enable rose outside a read's word line");
            check(open_access && !access_write, "sense_enable rose on a write");
        end
    end

    always @(negedge sense_enable) begin
        if (armed)
            check(delayed_precharge_n === 1'b0 && delayed_wordline_enable === 1'b0,
                  "sense_enable fell before precharge returned");
    end

    // dout holds except once in a read, after its sense_enable
    always @(dout) begin
        if (armed) begin
            dout_changes++;
            check(open_access && !access_write && sense_rises == 1 && dout === access_word,
                  $sformatf("dout moved to %h outside a read's decision", dout));
        end
    end

    // --------------------------------------------------------------------------
    // Nothing moves with cs low
    // --------------------------------------------------------------------------

    bit     quiet = 1'b0;
    integer moves = 0;

    always @(sequencer_outputs or late or done or sense_enable or dout) begin
        if (quiet)
            moves++;
    end

    // ==========================================================================
    // Clock cycle with its edge checks
    // ==========================================================================
    // The inputs are set at the falling edge. With change_at_edge, addr and din
    // change in the same time step as the rising edge, after the registers have
    // sampled them, and the access must use the values from before the edge.

    realtime sequencer_start;
    bit      started;
    bit      done_at_edge;

    always @(posedge wordline_enable)
        sequencer_start = $realtime;

    task automatic cycle(input real period_ns, input logic chip_select, input logic write, input logic robust_mode,
                         input logic [3:0] row, input logic [15:0] word,
                         input bit refused = 1'b0, input bit change_at_edge = 1'b0);
        realtime edge_time;

        {cs, we, robust, addr, din} = {chip_select, write, robust_mode, row, word};
        #(period_ns / 2.0 * PS_PER_NS);

        // Before the edge
        if (!refused)
            close_access();
        if (quiet)
            check(moves == 0, $sformatf("%0d output changes with cs low", moves));
        quiet        = !chip_select && !open_access;
        moves        = 0;
        done_at_edge = done;

        // Edge
        edge_time = $realtime;
        clk       = 1'b1;
        if (change_at_edge) begin
            addr <= ~row;
            din  <= ~word;
        end
        #1;

        // Start or refusal
        started = wordline_enable === 1'b1 && sequencer_start == edge_time;
        check(^{sequencer_outputs, late, done, sense_enable, dout} !== 1'bx, "unknown output at the edge");
        if (chip_select) begin
            check(started != (late === 1'b1),
                  $sformatf("edge at %0.1f ns: access %0s and late %b", edge_time / PS_PER_NS,
                            started ? "started" : "not started", late));
            check(started == !refused,
                  $sformatf("edge at %0.1f ns: access %0s, expected %0s", edge_time / PS_PER_NS,
                            started ? "started" : "refused", refused ? "a refusal" : "a start"));
        end else begin
            check(!started && late === 1'b0, $sformatf("edge at %0.1f ns with cs low moved the sequencer",
                                                       edge_time / PS_PER_NS));
        end

        // Registered access
        if (started) begin
            check(address === row && data === word && write_enable === write && tap_long === (write | robust_mode),
                  $sformatf("edge at %0.1f ns registered address %0d, data %h, write %b, tap %b",
                            edge_time / PS_PER_NS, address, data, write_enable, tap_long));
            open_access    = 1'b1;
            access_write   = write;
            access_row     = row;
            access_edge_ns = edge_time / PS_PER_NS;
            done_rises     = 0;
            sense_rises    = 0;
            dout_changes   = 0;
            if (write) begin
                reference[row] = word;
                access_word    = word;
            end else begin
                access_word    = reference[row];
            end
        end

        #(period_ns / 2.0 * PS_PER_NS - 1.0);
        clk = 1'b0;
    endtask

    function automatic logic [15:0] pattern(input logic [3:0] row, input logic [15:0] seed);
        return {4{row}} ^ seed;
    endfunction

    // ==========================================================================
    // Sequence
    // ==========================================================================

    real saved_done_write_ns;

    initial begin
        for (integer row = 0; row < 16; row++)
            reference[row] = '0;
        wait (model.loaded);

        // Reset with the other inputs unknown, then with a running clock
        rst_n = 1'b0;
        {clk, cs, we, robust, addr, din} = 'x;
        #(FAST_NS * PS_PER_NS);
        clk = 1'b0;
        {cs, we, robust, addr, din} = '0;
        repeat (3) begin
            #(FAST_NS / 2.0 * PS_PER_NS) clk = 1'b1;
            #(FAST_NS / 2.0 * PS_PER_NS) clk = 1'b0;
        end
        rst_n = 1'b1;
        #((model.clock_to_output_ns + 1.0) * PS_PER_NS);
        armed          = 1'b1;
        delayed_before = delayed;
        if (^{sequencer_outputs, late, delayed, done, sense_enable, dout} === 1'bx)
            unknowns++;
        check(^{sequencer_outputs, late, delayed, done, sense_enable, dout} !== 1'bx, "unknown output after reset");

        // Fast mode at 100 MHz: back-to-back writes of every word
        for (integer row = 0; row < 16; row++)
            cycle(FAST_NS, 1'b1, 1'b1, 1'b0, row, pattern(row, 16'ha5a5));

        // Back-to-back reads in another order
        for (integer step = 0; step < 16; step++)
            cycle(FAST_NS, 1'b1, 1'b0, 1'b0, (step * 5) % 16, '0);

        // Writes and reads alternating
        for (integer step = 0; step < 8; step++) begin
            cycle(FAST_NS, 1'b1, 1'b1, 1'b0, step * 2, pattern(step * 2, 16'h5a5a));
            cycle(FAST_NS, 1'b1, 1'b0, 1'b0, (step * 7 + 3) % 16, '0);
        end

        // Robust mode at 50 MHz, changed between two accesses
        for (integer step = 0; step < 8; step++) begin
            cycle(ROBUST_NS, 1'b1, 1'b0, 1'b1, step * 2, '0);
            cycle(ROBUST_NS, 1'b1, 1'b1, 1'b1, step * 2 + 1, pattern(step * 2 + 1, 16'h0ff0));
        end
        for (integer step = 0; step < 16; step++)
            cycle(ROBUST_NS, 1'b1, 1'b0, 1'b1, (step * 3) % 16, '0);

        // Back to fast mode between two accesses
        cycle(FAST_NS, 1'b1, 1'b0, 1'b0, 4'd1, '0);
        cycle(FAST_NS, 1'b1, 1'b1, 1'b0, 4'd4, 16'hffff);
        cycle(FAST_NS, 1'b1, 1'b0, 1'b1, 4'd4, '0);
        cycle(FAST_NS, 1'b1, 1'b0, 1'b0, 4'd1, '0);

        // Chip select low while the other inputs move
        for (integer step = 0; step < 6; step++)
            cycle(FAST_NS, 1'b0, step[0], step[1], step * 3, pattern(step, 16'h3c3c));
        cycle(FAST_NS, 1'b1, 1'b0, 1'b0, 4'd0, '0);

        // Address and data changing at the clock edge
        cycle(FAST_NS, 1'b1, 1'b1, 1'b0, 4'd9, 16'h1357, 1'b0, 1'b1);
        cycle(FAST_NS, 1'b1, 1'b0, 1'b0, 4'd9, '0, 1'b0, 1'b1);
        cycle(FAST_NS, 1'b1, 1'b0, 1'b0, 4'd6, '0, 1'b0, 1'b1);
        cycle(FAST_NS, 1'b1, 1'b1, 1'b0, 4'd6, 16'h2468, 1'b0, 1'b1);
        cycle(FAST_NS, 1'b1, 1'b0, 1'b0, 4'd6, '0);
        cycle(FAST_NS, 1'b1, 1'b0, 1'b0, 4'd9, '0);

        // Late done: a write whose done arrives just before the next edge and
        // is still high across it, from a longer write-drag replica time
        saved_done_write_ns = model.done_write_ns;
        model.done_write_ns = FAST_NS - 1.5 * (model.clock_to_output_ns + model.decoder_ns);
        cycle(FAST_NS, 1'b1, 1'b1, 1'b0, 4'd12, 16'hbeef);
        cycle(FAST_NS, 1'b1, 1'b0, 1'b0, 4'd12, '0, 1'b1);
        check(done_at_edge === 1'b1, "late done was not high at the edge");
        cycle(FAST_NS, 1'b1, 1'b0, 1'b0, 4'd12, '0);

        // Late done: a write still running at the next edge
        model.done_write_ns = FAST_NS + 2.0;
        cycle(FAST_NS, 1'b1, 1'b1, 1'b0, 4'd13, 16'hcafe);
        cycle(FAST_NS, 1'b1, 1'b1, 1'b0, 4'd14, 16'hdead, 1'b1);
        cycle(FAST_NS, 1'b1, 1'b0, 1'b0, 4'd13, '0);
        cycle(FAST_NS, 1'b1, 1'b0, 1'b0, 4'd14, '0);
        model.done_write_ns = saved_done_write_ns;

        // Every word read back in fast mode
        for (integer row = 0; row < 16; row++)
            cycle(FAST_NS, 1'b1, 1'b0, 1'b0, row, '0);
        repeat (2)
            cycle(FAST_NS, 1'b0, 1'b0, 1'b0, '0, '0);
        close_access();

        // Model's own reports
        checks   = checks + 1;
        failures = failures + model.errors;

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        if (unknowns > 0)
            $fatal(1, "%0d unknown outputs after reset", unknowns);
        $finish(0);
    end

endmodule
