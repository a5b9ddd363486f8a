// ---------------------------------------------------------------------------
// trim_register_reset_tb.sv   outputs known after reset, no clock
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module trim_register_reset_tb;

    parameter CHANNELS = 16;

    localparam BITS = 6 * CHANNELS;

    reg              sclk  = 1'b0;
    reg              rst_n = 1'b1;
    reg              sdi   = 1'bx;
    reg              load  = 1'bx;
    wire             sdo;
    wire [BITS-1:0]  code;

    // A routed netlist has its chain length fixed and no parameter.
`ifdef GATE_LEVEL
    sutter_trim_register dut (
`else
    sutter_trim_register #(.CHANNELS(CHANNELS)) dut (
`endif
        .SCLK  (sclk),
        .RST_N (rst_n),
        .SDI   (sdi),
        .LOAD  (load),
        .SDO   (sdo),
        .CODE  (code)
    );

    integer unknown = 0;
    integer index;

    task count_unknown;
        begin
            if (sdo !== 1'b0 && sdo !== 1'b1) unknown = unknown + 1;
            for (index = 0; index < BITS; index = index + 1)
                if (code[index] !== 1'b0 && code[index] !== 1'b1) unknown = unknown + 1;
        end
    endtask

    // SDI and LOAD stay unknown, as from pins not driven yet, and SCLK never
    // moves: the reset alone must set every output.
    initial begin
        #10 rst_n = 1'b0;
        #10 count_unknown;
        #10 rst_n = 1'b1;
        #10 count_unknown;

        $display("channels = %0d", CHANNELS);
        $display("outputs = %0d", 2 * (BITS + 1));
        $display("reset_unknown = %0d", unknown);
        $finish;
    end

endmodule
