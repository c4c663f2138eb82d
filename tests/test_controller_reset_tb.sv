// ------------------------------------------------------------
// test_controller_reset_tb.sv  unknown outputs after reset
// ------------------------------------------------------------
`timescale 1ns / 1ps

module test_controller_reset_tb;

    // ------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------
    // One controller for each combination of the inputs at power-up:
    // bit 0 DIM high, bit 1 TCK idle high, bit 2 TM high, bit 3 RSTN low
    // from time zero instead of after the registers have sat unknown.
    localparam int  COMBINATIONS = 16;
    localparam real PERIOD       = 200.0;
    localparam real CHECK_DELAY  = 1.0;
    localparam int  LATER_CYCLES = 4;

    // ------------------------------------------------------------
    // Controllers
    // ------------------------------------------------------------
    logic [COMBINATIONS-1:0] tck, rstn, tm, dim;
    logic [COMBINATIONS-1:0] drv_en, force_en, force_val, sel;
    logic [COMBINATIONS-1:0] tck_idle;

    for (genvar index = 0; index < COMBINATIONS; index++) begin : combination
        test_controller dut (
            .TCK       (tck[index]),
            .RSTN      (rstn[index]),
            .TM        (tm[index]),
            .DIM       (dim[index]),
            .DRV_EN    (drv_en[index]),
            .FORCE_EN  (force_en[index]),
            .FORCE_VAL (force_val[index]),
            .SEL       (sel[index])
        );
    end

    // ------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------
    int unknown_outputs = 0;
    int unknown_by_combination [0:COMBINATIONS-1];

    function automatic void check_known(input string moment);
        logic [3:0] outputs;
        for (int index = 0; index < COMBINATIONS; index++) begin
            outputs = {drv_en[index], force_en[index], force_val[index], sel[index]};
            for (int bit_index = 0; bit_index < 4; bit_index++) begin
                if ($isunknown(outputs[bit_index])) begin
                    unknown_outputs++;
                    unknown_by_combination[index]++;
                    $display("combination %0d %s: output %0d of DRV_EN FORCE_EN FORCE_VAL SEL is %b",
                             index, moment, 3 - bit_index, outputs[bit_index]);
                end
            end
        end
    endfunction

    // Away from the idle level and back, one rising edge either way
    task automatic clock_pulse();
        #(PERIOD / 2) tck = ~tck_idle;
        #(PERIOD / 2) tck = tck_idle;
    endtask

    // ------------------------------------------------------------
    // Run
    // ------------------------------------------------------------
    initial begin
        for (int index = 0; index < COMBINATIONS; index++) begin
            dim[index]      = index[0];
            tck_idle[index] = index[1];
            tm[index]       = index[2];
            rstn[index]     = ~index[3];
            unknown_by_combination[index] = 0;
        end
        tck = tck_idle;

        // The bench is void unless the registers really start unknown
        #(PERIOD / 2);
        for (int index = 0; index < COMBINATIONS; index++)
            if (!index[0] && !index[3] && !$isunknown(force_en[index]))
                $fatal(1, "combination %0d: FORCE_EN known before any reset", index);

        // Reset with TCK stopped
        rstn = '0;
        #(CHECK_DELAY);
        check_known("after reset");

        // Release, then two rising TCK edges
        #(PERIOD / 2);
        rstn = '1;
        dim  = '0;
        repeat (2) clock_pulse();
        #(CHECK_DELAY);
        check_known("after the release");

        repeat (LATER_CYCLES) clock_pulse();
        #(CHECK_DELAY);
        check_known("some cycles later");

        // Summary
        $display("%-12s %4s %4s %4s %6s %8s", "combination", "DIM", "TCK", "TM", "RSTN", "unknown");
        for (int index = 0; index < COMBINATIONS; index++)
            $display("%-12d %4d %4d %4d %6s %8d", index, index[0], index[1], index[2],
                     index[3] ? "start" : "later", unknown_by_combination[index]);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
