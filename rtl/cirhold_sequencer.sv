// ==============================================================================
// cirhold_sequencer.sv      access sequencer of the cirhold macro
// ==============================================================================

module cirhold_sequencer (
    input  logic        clk,
    input  logic        launch_clk,
    input  logic        rst_n,
    input  logic        cs,
    input  logic        we,
    input  logic        robust,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    input  logic        done,
    output logic        precharge_n,
    output logic        wordline_enable,
    output logic        write_enable,
    output logic        tap_long,
    output logic [3:0]  address,
    output logic [15:0] data,
    output logic        late
);

    logic        release_q;
    logic        wordline_q;
    logic        write_q;
    logic        tap_q;
    logic [3:0]  address_q;
    logic [15:0] data_q;
    logic        late_q;
    logic        accept;
    logic        refused;
    logic        clear_n;

    // Access start
    // An edge with cs high is refused while the access before it still runs,
    // or while its done is still high. done then holds the access registers
    // clear, so only late takes done at its input. The other registers load on
    // such an edge, which is harmless because the same clear took write_enable
    // and wordline_enable low before it, and it keeps done off their enables.
    assign accept  = cs & ~release_q;
    assign refused = cs & (release_q | done);

    // release_q reaches the registers on clk through accept and refused. Its
    // clock arrives before theirs, and only the hold check from launch_clk to
    // clk keeps them from taking the new value at the edge that set it.

    // done clears the access asynchronously, timed as recovery and removal.
    assign clear_n = rst_n & ~done;

    // Refused access
    // late sits on rst_n alone, because done would otherwise clear the report
    // of the very edge that it made late.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            late_q <= 1'b0;
        end else begin
            late_q <= refused;
        end
    end

    // Launch registers
    // The registers that start an access sit on launch_clk, which the macro's
    // clock buffer drives with no tree behind it, so that the read's first
    // outputs fit its clock-to-output budget.
    always_ff @(posedge launch_clk or negedge clear_n) begin
        if (!clear_n) begin
            release_q  <= 1'b0;
            wordline_q <= 1'b0;
        end else if (accept) begin
            release_q  <= 1'b1;
            wordline_q <= 1'b1;
        end
    end

    // The address and tap registers take rst_n at the clock edge, because a
    // register without a reset pin changes its output sooner and so keeps the
    // address ahead of wordline_enable. Nothing reads them while the access
    // registers are clear.
    always_ff @(posedge launch_clk) begin
        if (!rst_n) begin
            tap_q     <= 1'b0;
            address_q <= '0;
        end else if (accept) begin
            tap_q     <= we | robust;
            address_q <= addr;
        end
    end

    // Write registers
    // write_enable stays on clk with the data, so that the data trail it by no
    // more than the skew of one tree.
    always_ff @(posedge clk or negedge clear_n) begin
        if (!clear_n) begin
            write_q <= 1'b0;
        end else if (accept) begin
            write_q <= we;
        end
    end

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            data_q <= '0;
        end else if (accept) begin
            data_q <= din;
        end
    end

    // Outputs
    always_comb begin
        precharge_n     = release_q;
        wordline_enable = wordline_q;
        write_enable    = write_q;
        tap_long        = tap_q;
        address         = address_q;
        data            = data_q;
        late            = late_q;
    end

endmodule
