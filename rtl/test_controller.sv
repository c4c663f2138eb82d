// ------------------------------------------------------------
// test_controller.sv  serial test-mode entry controller
// ------------------------------------------------------------
`timescale 1ns / 1ps

module test_controller (
    input  logic TCK,
    input  logic RSTN,
    input  logic TM,
    input  logic DIM,
    output logic DRV_EN,
    output logic FORCE_EN,
    output logic FORCE_VAL,
    output logic SEL
);

    localparam logic [7:0] KEY = 8'hA5;

    logic        reset_n;
    logic [1:0]  release_sync;
    logic        running;
    logic [14:0] shift;
    logic [15:0] shift_next;
    logic [2:0]  mode;
    logic        command_valid;

    // Reset request
    // Kept as always_comb, which runs after the flops are armed at time zero, so a
    // reset already asserted at the start of a simulation still clears them.
    always_comb reset_n = RSTN & ~DIM;

    // Reset synchroniser
    // Assertion clears both stages at once, and release takes two TCK edges.
    always_ff @(posedge TCK or negedge reset_n) begin
        if (!reset_n)
            release_sync <= 2'b00;
        else
            release_sync <= {release_sync[0], 1'b1};
    end

    assign running = release_sync[1];

    // Command decode
    // The 16-bit word is decoded as it stands with TM on this edge, so the mode
    // loads on the edge that samples the last code bit and no trailing clock is
    // needed. Only 15 bits are stored because the oldest one is never read again.
    assign shift_next    = {shift[14:0], TM};
    assign command_valid = running && (shift_next[15:8] == KEY) && (shift_next[7:3] == 5'b00000);

    // Shift register
    always_ff @(posedge TCK or negedge running) begin
        if (!running)
            shift <= '0;
        else if (command_valid)
            shift <= '0;
        else
            shift <= shift_next[14:0];
    end

    // Mode register
    always_ff @(posedge TCK or negedge running) begin
        if (!running)
            mode <= 3'b000;
        else if (command_valid)
            mode <= shift_next[2:0];
    end

    // Outputs
    assign FORCE_EN  = mode[0];
    assign FORCE_VAL = mode[0] & mode[1];
    assign SEL       = mode[0] & mode[2];
    assign DRV_EN    = DIM & ~mode[0];

endmodule
