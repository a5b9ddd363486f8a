// ---------------------------------------------------------------------------
// sutter_trim_register.sv   serial chain of the column's trim codes
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module sutter_trim_register #(
    parameter CHANNELS = 16
) (
    input  wire                    SCLK,
    input  wire                    RST_N,
    input  wire                    SDI,
    input  wire                    LOAD,
    output wire                    SDO,
    output reg  [6*CHANNELS-1:0]   CODE
);

    localparam BITS = 6 * CHANNELS;
    localparam [5:0] MID = 6'd32;

    reg [BITS-1:0] chain;

    // The chain holds on the edge that loads it, so the copy is one frame
    // exactly and a DAC never sees a code while it shifts.
    always @(posedge SCLK or negedge RST_N) begin
        if (!RST_N) begin
            chain <= {CHANNELS{MID}};
            CODE  <= {CHANNELS{MID}};
        end else if (LOAD) begin
            CODE  <= chain;
        end else begin
            chain <= {chain[BITS-2:0], SDI};
        end
    end

    assign SDO = chain[BITS-1];

endmodule
