// ---------------------------------------------------------------------------
// trim_register_tb.sv   random frames against a reference chain
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module trim_register_tb;

    parameter CHANNELS   = 16;
    parameter SEED       = 20261225;
    parameter OPERATIONS = 3000;

    localparam BITS       = 6 * CHANNELS;
    localparam PERIOD     = 20.0;
    localparam [5:0] MID  = 6'd32;
    localparam REPORTED   = 10;

    reg              sclk  = 1'b0;
    reg              rst_n = 1'b1;
    reg              sdi   = 1'b0;
    reg              load  = 1'b0;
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

    // -----------------------------------------------------------------------
    // Reference model, one six-bit stage a channel
    // -----------------------------------------------------------------------
    reg [5:0] stage   [0:CHANNELS-1];
    reg [5:0] applied [0:CHANNELS-1];

    integer seed;
    integer checks   = 0;
    integer failures = 0;
    integer channel;

    task model_reset;
        for (channel = 0; channel < CHANNELS; channel = channel + 1) begin
            stage[channel]   = MID;
            applied[channel] = MID;
        end
    endtask

    task model_shift(input bit_in);
        begin
            for (channel = CHANNELS - 1; channel > 0; channel = channel - 1)
                stage[channel] = {stage[channel][4:0], stage[channel-1][5]};
            stage[0] = {stage[0][4:0], bit_in};
        end
    endtask

    task model_load;
        for (channel = 0; channel < CHANNELS; channel = channel + 1)
            applied[channel] = stage[channel];
    endtask

    // -----------------------------------------------------------------------
    // Checks
    // -----------------------------------------------------------------------
    task expect_bit(input actual, input expected, input [8*16-1:0] what, input integer index);
        begin
            checks = checks + 1;
            if (actual !== expected) begin
                failures = failures + 1;
                if (failures <= REPORTED)
                    $display("miss at %0t ns: %0s %0d is %b, model %b", $time, what, index, actual, expected);
            end
        end
    endtask

    task expect_all;
        integer bit_index;
        begin
            expect_bit(sdo, stage[CHANNELS-1][5], "SDO", 0);
            for (channel = 0; channel < CHANNELS; channel = channel + 1)
                for (bit_index = 0; bit_index < 6; bit_index = bit_index + 1)
                    expect_bit(code[6*channel + bit_index], applied[channel][bit_index], "CODE bit", 6*channel + bit_index);
        end
    endtask

    // -----------------------------------------------------------------------
    // Stimulus
    // -----------------------------------------------------------------------
    // Inputs change half a period before the rising edge, and the outputs
    // are compared a quarter period after it.
    task cycle(input bit_in, input load_in);
        begin
            sdi  = bit_in;
            load = load_in;
            #(PERIOD / 2) sclk = 1'b1;
            if (rst_n) begin
                if (load_in) model_load;
                else         model_shift(bit_in);
            end
            #(PERIOD / 4) expect_all;
            #(PERIOD / 4) sclk = 1'b0;
        end
    endtask

    task frame;
        integer count;
        begin
            for (count = 0; count < BITS; count = count + 1)
                cycle($random(seed), 1'b0);
            cycle($random(seed), 1'b1);
        end
    endtask

    task partial;
        integer count, length;
        begin
            length = 1 + {$random(seed)} % (BITS + 8);
            for (count = 0; count < length; count = count + 1)
                cycle($random(seed), 1'b0);
        end
    endtask

    // Reset lands anywhere in the low phase, may span clock edges with any
    // SDI and LOAD, and is released in the low phase.
    task reset_pulse;
        integer count, held;
        real early;
        begin
            early = 1.0 + ({$random(seed)} % 80) / 10.0;
            #(early) rst_n = 1'b0;
            #1 model_reset;
            expect_all;
            held = {$random(seed)} % 4;
            for (count = 0; count < held; count = count + 1)
                cycle($random(seed), $random(seed));
            #(PERIOD / 4) rst_n = 1'b1;
            #1 expect_all;
        end
    endtask

    task idle;
        begin
            sdi  = $random(seed);
            load = $random(seed);
            #(PERIOD * (1 + {$random(seed)} % 4)) expect_all;
            load = 1'b0;
        end
    endtask

    // -----------------------------------------------------------------------
    // Sequence
    // -----------------------------------------------------------------------
    integer operation, pick;

    initial begin
        seed = SEED + CHANNELS;
        model_reset;

        #(PERIOD / 4) rst_n = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        #(PERIOD / 4) expect_all;

        for (operation = 0; operation < OPERATIONS; operation = operation + 1) begin
            pick = {$random(seed)} % 100;
            if      (pick < 40) frame;
            else if (pick < 65) partial;
            else if (pick < 80) cycle($random(seed), 1'b1);
            else if (pick < 90) idle;
            else                reset_pulse;
        end

        $display("channels = %0d", CHANNELS);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
