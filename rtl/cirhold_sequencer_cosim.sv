// ==============================================================================
// cirhold_sequencer_cosim.sv      d_cosim wrapper of the access sequencer
// ==============================================================================

// vlnggen orders the ports of the top level as Verilator emits them, so the
// wrapper has exactly one input vector and one output vector. d_cosim numbers
// a vector from its most significant bit, so the node lists of the d_cosim
// instance follow the concatenations below from left to right.
//
// | d_cosim input | Bit    | Signal    |   | d_cosim output | Bit    | Signal          |
// |---------------|--------|-----------|---|----------------|--------|-----------------|
// | 0             | 25     | clk       |   | 0              | 24     | precharge_n     |
// | 1             | 24     | rst_n     |   | 1              | 23     | wordline_enable |
// | 2             | 23     | cs        |   | 2              | 22     | write_enable    |
// | 3             | 22     | we        |   | 3              | 21     | tap_long        |
// | 4             | 21     | robust    |   | 4 to 7         | 20..17 | address[3:0]    |
// | 5 to 8        | 20..17 | addr[3:0] |   | 8 to 23        | 16..1  | data[15:0]      |
// | 9 to 24       | 16..1  | din[15:0] |   | 24             | 0      | late            |
// | 25            | 0      | done      |   |                |        |                 |

module cirhold_sequencer_cosim (
    input  logic [25:0] digital_in,
    output logic [24:0] digital_out
);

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

    assign {clk, rst_n, cs, we, robust, addr, din, done} = digital_in;

    cirhold_sequencer sequencer (
        .clk             (clk),
        .launch_clk      (clk),  // the macro's clock buffer drives both clock ports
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

    assign digital_out = {precharge_n, wordline_enable, write_enable, tap_long, address, data, late};

endmodule
