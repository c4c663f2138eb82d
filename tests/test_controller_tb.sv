// ------------------------------------------------------------
// test_controller_tb.sv  self-checking bench of the test controller
// ------------------------------------------------------------
`timescale 1ns / 1ps

module test_controller_tb;

    // ------------------------------------------------------------
    // Settings
    // ------------------------------------------------------------
    localparam logic [7:0] KEY           = 8'hA5;
    localparam real        TESTER_PERIOD = 200.0;
    localparam real        FAST_PERIOD   = 100.0;
    localparam real        FAST_SETUP    = 5.0;
    localparam real        FAST_HOLD     = 3.0;
    localparam real        CHECK_DELAY   = 1.0;
    localparam int         RANDOM_STEPS  = 3000;
    localparam int         RANDOM_SEED   = 1873;
    localparam int         CYCLE_LIMIT   = 100000;
    localparam int         MESSAGE_LIMIT = 20;
    localparam int         CASE_LIMIT    = 16;

    // ------------------------------------------------------------
    // Controller
    // ------------------------------------------------------------
    logic tck  = 1'b0;
    logic rstn = 1'b0;
    logic tm   = 1'b0;
    logic dim  = 1'b1;
    logic drv_en, force_en, force_val, sel;

    test_controller dut (
        .TCK       (tck),
        .RSTN      (rstn),
        .TM        (tm),
        .DIM       (dim),
        .DRV_EN    (drv_en),
        .FORCE_EN  (force_en),
        .FORCE_VAL (force_val),
        .SEL       (sel)
    );

    // ------------------------------------------------------------
    // Tester timing
    // ------------------------------------------------------------
    // TM is valid from setup before each rising TCK edge to hold after it.
    // With tm_window set it reads unknown outside that window.
    real period    = TESTER_PERIOD;
    real setup     = 0.4 * TESTER_PERIOD;
    real hold      = 0.4 * TESTER_PERIOD;
    bit  tm_window = 1'b0;

    // ------------------------------------------------------------
    // Reference model
    // ------------------------------------------------------------
    // The model counts the edges seen since the release and keeps the last
    // 16 sampled bits as one word. The word is decoded on the edge that
    // completes it.
    int          model_edges;
    logic [15:0] model_word;
    logic [2:0]  model_mode;
    int          model_loads;

    function automatic bit model_in_reset();
        return rstn !== 1'b1 || dim !== 1'b0;
    endfunction

    function automatic void model_clear();
        model_edges = 0;
        model_word  = '0;
        model_mode  = '0;
    endfunction

    function automatic void model_edge(input logic sample);
        logic [15:0] word;

        if (model_in_reset())
            return;
        if (model_edges < 2) begin
            model_edges++;
            return;
        end

        word = {model_word[14:0], sample};
        if (word[15:8] === KEY && word[7:3] === 5'b00000) begin
            model_mode = word[2:0];
            model_word = '0;
            model_loads++;
        end else begin
            model_word = word;
        end
    endfunction

    // Outputs in the order DRV_EN, FORCE_EN, FORCE_VAL, SEL
    function automatic logic [3:0] model_outputs();
        logic test;
        test = model_mode[0];
        return {dim & ~test, test, test & model_mode[1], test & model_mode[2]};
    endfunction

    function automatic logic [3:0] mode_outputs(input logic [2:0] mode);
        return {1'b0, mode[0], mode[0] & mode[1], mode[0] & mode[2]};
    endfunction

    // ------------------------------------------------------------
    // Results
    // ------------------------------------------------------------
    string case_names    [0:CASE_LIMIT-1];
    int    case_checks   [0:CASE_LIMIT-1];
    int    case_failures [0:CASE_LIMIT-1];
    int    case_count    = 0;
    int    current       = 0;
    int    messages      = 0;
    string output_names  [0:3] = '{"DRV_EN", "FORCE_EN", "FORCE_VAL", "SEL"};

    function automatic void record(input logic [3:0] expected, input string what);
        logic [3:0] actual;
        actual = {drv_en, force_en, force_val, sel};
        for (int index = 0; index < 4; index++) begin
            case_checks[current]++;
            if (actual[3 - index] !== expected[3 - index]) begin
                case_failures[current]++;
                if (messages < MESSAGE_LIMIT)
                    $display("mismatch at %0.1f ns in %s, %s: %s is %b, expected %b", $realtime,
                             case_names[current], what, output_names[index], actual[3 - index],
                             expected[3 - index]);
                messages++;
            end
        end
    endfunction

    function automatic void check_model(input string what);
        record(model_outputs(), what);
    endfunction

    function automatic void expect_outputs(input logic [3:0] expected, input string what);
        record(expected, what);
        record(model_outputs(), {what, ", model"});
    endfunction

    task automatic start_case(input string name);
        if (case_count == CASE_LIMIT)
            $fatal(1, "more than %0d cases", CASE_LIMIT);
        current                = case_count;
        case_names[current]    = name;
        case_checks[current]   = 0;
        case_failures[current] = 0;
        case_count++;
    endtask

    task automatic end_case();
        #(CHECK_DELAY);
        check_model("end of case");
    endtask

    // ------------------------------------------------------------
    // Checks after every edge
    // ------------------------------------------------------------
    int cycles = 0;

    always @(posedge tck) begin
        model_edge(tm);
        cycles++;
        if (cycles > CYCLE_LIMIT)
            $fatal(1, "watchdog: more than %0d TCK cycles", CYCLE_LIMIT);
        fork #(CHECK_DELAY) check_model("after TCK rise"); join_none
    end

    always @(negedge tck)
        fork #(CHECK_DELAY) check_model("after TCK fall"); join_none

    always @(rstn or dim) begin
        if (model_in_reset())
            model_clear();
        fork #(CHECK_DELAY) check_model("after RSTN or DIM"); join_none
    end

    // ------------------------------------------------------------
    // Tester
    // ------------------------------------------------------------
    // Every task starts and ends with TCK low, just after its fall.
    task automatic clock_bit(input logic value);
        #(period / 2 - setup) tm = value;
        #(setup) tck = 1'b1;
        #(hold);
        if (tm_window)
            tm = 1'bx;
        #(period / 2 - hold) tck = 1'b0;
    endtask

    task automatic shift_bits(input logic [31:0] word, input int count);
        for (int index = count - 1; index >= 0; index--)
            clock_bit(word[index]);
    endtask

    task automatic send_code(input logic [7:0] command);
        shift_bits({KEY, command}, 16);
    endtask

    task automatic idle(input int count);
        repeat (count) clock_bit(1'b0);
    endtask

    task automatic pause(input real time_ns);
        #(time_ns);
    endtask

    // DIM is raised and lowered with TCK stopped, then the idle cycles run.
    task automatic release_dim(input int idle_cycles);
        pause(period / 4);
        dim = 1'b1;
        pause(period / 2);
        dim = 1'b0;
        pause(period / 4);
        idle(idle_cycles);
    endtask

    task automatic release_rstn(input int idle_cycles);
        pause(period / 4);
        rstn = 1'b0;
        pause(period / 2);
        rstn = 1'b1;
        pause(period / 4);
        idle(idle_cycles);
    endtask

    task automatic enter(input logic [2:0] command);
        release_dim(2);
        send_code({5'b00000, command});
        expect_outputs(mode_outputs(command), $sformatf("entry with A5 0%0d", command));
    endtask

    task automatic tester_timing();
        period    = TESTER_PERIOD;
        setup     = 0.4 * TESTER_PERIOD;
        hold      = 0.4 * TESTER_PERIOD;
        tm_window = 1'b0;
    endtask

    // ------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------
    task automatic case_commands();
        start_case("commands");
        release_dim(2);
        for (int command = 0; command < 8; command++) begin
            send_code(command[7:0]);
            expect_outputs(mode_outputs(command[2:0]), $sformatf("after A5 0%0d", command));
            send_code(8'h00);
            expect_outputs(4'b0000, $sformatf("after A5 0%0d then A5 00", command));
        end

        // Mode to mode without leaving test mode
        for (int command = 7; command >= 0; command--) begin
            send_code(command[7:0]);
            expect_outputs(mode_outputs(command[2:0]), $sformatf("A5 0%0d from the last mode", command));
        end

        // A loaded command clears the register. Its last bit and 15 more
        // would read A5 00 otherwise.
        send_code(8'h07);
        shift_bits(16'h2500, 15);
        expect_outputs(mode_outputs(3'b111), "A5 07 and 15 bits of 25 00");
        end_case();
    endtask

    task automatic case_invalid_command();
        logic [7:0] invalid [0:7] = '{8'h08, 8'h10, 8'h20, 8'h40, 8'h80, 8'h0B, 8'hF8, 8'hFF};

        start_case("invalid command");
        enter(3'b111);
        foreach (invalid[index]) begin
            send_code(invalid[index]);
            expect_outputs(mode_outputs(3'b111), $sformatf("after A5 %h", invalid[index]));
        end

        // A5 A5 is invalid and must leave the register as it is, so a
        // following 01 completes A5 01.
        send_code(KEY);
        expect_outputs(mode_outputs(3'b111), "after A5 A5");
        shift_bits(16'h0001, 8);
        expect_outputs(mode_outputs(3'b001), "after A5 A5 01");

        // The low nibble of FA and a following 5 form the key
        send_code(8'hFA);
        expect_outputs(mode_outputs(3'b001), "after A5 FA");
        shift_bits(16'h0503, 12);
        expect_outputs(mode_outputs(3'b011), "after A5 FA 5 03");
        end_case();
    endtask

    task automatic case_aborted_code();
        int points [0:5] = '{1, 4, 8, 12, 15, 16};

        start_case("aborted code");
        foreach (points[index]) begin
            enter(3'b111);
            shift_bits(16'hA503 >> (16 - points[index]), points[index]);
            pause(period / 4);
            dim = 1'b1;
            #(CHECK_DELAY);
            expect_outputs(4'b1000, $sformatf("DIM raised after %0d bits", points[index]));
            pause(period / 4);
            idle(3);
            dim = 1'b0;
            pause(period / 4);
            idle(2);
            send_code(8'h05);
            expect_outputs(mode_outputs(3'b101), $sformatf("A5 05 after the abort at %0d bits",
                                                           points[index]));
        end
        end_case();
    endtask

    task automatic case_dim_mid_code();
        start_case("DIM toggled mid-code");

        // Short pulse with TCK stopped, at every half cycle of a code
        for (int half = 0; half < 32; half++) begin
            enter(3'b111);
            fork
                send_code(8'h03);
                begin
                    pause(half * period / 2 + period / 4);
                    dim = 1'b1;
                    #(CHECK_DELAY);
                    expect_outputs(4'b1000, $sformatf("DIM pulse at half cycle %0d", half));
                    pause(20.0 - CHECK_DELAY);
                    dim = 1'b0;
                end
            join
            expect_outputs(4'b0000, $sformatf("rest of the code after the pulse at %0d", half));
            idle(2);
            send_code(8'h03);
            expect_outputs(mode_outputs(3'b011), $sformatf("A5 03 after the pulse at %0d", half));
        end

        // DIM held high over some edges while the code goes on
        for (int bits = 1; bits <= 4; bits++) begin
            enter(3'b111);
            shift_bits(16'hA503 >> 10, 6);
            pause(period / 4);
            dim = 1'b1;
            pause(period / 4);
            shift_bits(16'hF, bits);
            dim = 1'b0;
            pause(period / 4);
            shift_bits(16'h503, 16 - 6 - bits);
            expect_outputs(4'b0000, $sformatf("code cut by DIM over %0d edges", bits));
            idle(2);
            send_code(8'h01);
            expect_outputs(mode_outputs(3'b001), $sformatf("A5 01 after DIM over %0d edges", bits));
        end
        end_case();
    endtask

    bit entered_after_idle [0:3];

    task automatic case_entry_after_dim();
        logic [31:0] stream;
        int          count;

        start_case("entry after DIM falls");
        for (int idle_cycles = 0; idle_cycles <= 3; idle_cycles++) begin
            stream = {KEY, 8'h01};
            count  = idle_cycles + 16;
            enter(3'b111);
            dim = 1'b1;
            pause(period / 2);

            // DIM falls 10 ns before the first rising edge
            fork
                clock_bit(stream[count - 1]);
                begin
                    pause(period / 2 - 10.0);
                    dim = 1'b0;
                end
            join
            shift_bits(stream, count - 1);
            check_model($sformatf("A5 01 after %0d idle cycles", idle_cycles));
            entered_after_idle[idle_cycles] = force_en === 1'b1;
            if (idle_cycles >= 2)
                expect_outputs(mode_outputs(3'b001), $sformatf("A5 01 after %0d idle cycles", idle_cycles));
        end
        end_case();
    endtask

    task automatic case_rstn_sweep();
        start_case("RSTN sweep");

        // Two idle cycles and a code, RSTN asserted once at each half cycle
        for (int half = 0; half < 36; half++) begin
            enter(3'b111);
            fork
                begin
                    idle(2);
                    send_code(8'h03);
                end
                begin
                    pause(half * period / 2 + period / 4);
                    rstn = 1'b0;
                    #(CHECK_DELAY);
                    expect_outputs(4'b0000, $sformatf("RSTN low at half cycle %0d", half));
                end
            join
            pause(period / 4);
            expect_outputs(4'b0000, $sformatf("RSTN held from half cycle %0d", half));
            rstn = 1'b1;
            pause(period / 4);
            idle(2);
            send_code(8'h05);
            expect_outputs(mode_outputs(3'b101), $sformatf("A5 05 after RSTN at half cycle %0d", half));
        end

        // RSTN with DIM high, and both released in either order
        enter(3'b111);
        dim = 1'b1;
        pause(period / 4);
        rstn = 1'b0;
        pause(period / 4);
        idle(2);
        dim = 1'b0;
        pause(period / 4);
        idle(2);
        send_code(8'h01);
        expect_outputs(4'b0000, "A5 01 with RSTN low");
        rstn = 1'b1;
        pause(period / 4);
        idle(2);
        send_code(8'h01);
        expect_outputs(mode_outputs(3'b001), "A5 01 after RSTN rises");
        end_case();
    endtask

    task automatic case_stale_bits();
        start_case("stale bits");

        // Abort by DIM, then the code again
        release_dim(2);
        shift_bits(16'h00A5, 8);
        pause(period / 4);
        dim = 1'b1;
        pause(period / 2);
        dim = 1'b0;
        pause(period / 4);
        idle(2);
        send_code(8'h01);
        expect_outputs(mode_outputs(3'b001), "A5, DIM toggled, A5 01");

        // Abort by stopping TCK, DIM toggled later
        send_code(8'h00);
        shift_bits(16'h00A5, 8);
        pause(5 * period);
        release_dim(2);
        send_code(8'h01);
        expect_outputs(mode_outputs(3'b001), "A5, TCK stopped, DIM toggled, A5 01");

        // No DIM toggle: the stale A5 A5 is ignored and A5 01 still ends the word
        send_code(8'h00);
        shift_bits(16'h00A5, 8);
        send_code(8'h01);
        expect_outputs(mode_outputs(3'b001), "A5 A5 01");
        end_case();
    endtask

    task automatic case_at_speed();
        logic [7:0] commands [0:5] = '{8'h07, 8'h00, 8'h03, 8'h88, 8'h05, 8'h06};

        start_case("10 MHz");
        period    = FAST_PERIOD;
        setup     = FAST_SETUP;
        hold      = FAST_HOLD;
        tm_window = 1'b1;
        release_dim(2);
        foreach (commands[index]) begin
            send_code(commands[index]);
            check_model($sformatf("A5 %h at 10 MHz", commands[index]));
        end
        expect_outputs(mode_outputs(3'b110), "A5 06 after A5 05 at 10 MHz");
        release_rstn(2);
        send_code(8'h07);
        expect_outputs(mode_outputs(3'b111), "A5 07 after RSTN at 10 MHz");
        tester_timing();
        tm = 1'b0;
        end_case();
    endtask

    // ------------------------------------------------------------
    // Random sequence
    // ------------------------------------------------------------
    int seed = RANDOM_SEED;

    function automatic int below(input int limit);
        return $unsigned($random(seed)) % limit;
    endfunction

    task automatic random_timing();
        case (below(3))
            0: begin
                period    = FAST_PERIOD;
                setup     = FAST_SETUP;
                hold      = FAST_HOLD;
                tm_window = 1'b1;
            end
            1: tester_timing();
            default: begin
                period    = 400.0;
                setup     = 30.0;
                hold      = 30.0;
                tm_window = 1'b1;
            end
        endcase
    endtask

    task automatic random_code();
        logic [7:0] command;
        command = below(4) == 0 ? below(256) : below(8);
        send_code(command);
    endtask

    int random_loads;

    task automatic case_random();
        int choice;
        int loads_before;

        start_case("random");
        loads_before = model_loads;
        release_dim(2);
        for (int step = 0; step < RANDOM_STEPS; step++) begin
            choice = below(100);
            if (choice < 55) begin
                clock_bit(below(2));
            end else if (choice < 70) begin
                random_code();
            end else if (choice < 75) begin
                pause(10.0);
                dim = 1'b1;
                pause(5.0 + below(200));
                dim = 1'b0;
                pause(10.0);
            end else if (choice < 79) begin
                pause(10.0);
                dim = 1'b1;
                repeat (1 + below(3)) clock_bit(below(2));
                pause(10.0);
                dim = 1'b0;
                pause(10.0);
            end else if (choice < 83) begin
                pause(10.0);
                rstn = 1'b0;
                pause(5.0 + below(200));
                rstn = 1'b1;
                pause(10.0);
            end else if (choice < 86) begin
                pause(10.0);
                rstn = 1'b0;
                repeat (1 + below(3)) clock_bit(below(2));
                pause(10.0);
                rstn = 1'b1;
                pause(10.0);
            end else if (choice < 91) begin
                pause(10.0 + below(300));
            end else begin
                random_timing();
                release_dim(below(4));
                random_code();
            end
        end
        tester_timing();
        tm = 1'b0;
        end_case();
        random_loads = model_loads - loads_before;
    endtask

    // ------------------------------------------------------------
    // Run
    // ------------------------------------------------------------
    int total_checks;
    int total_failures;

    initial begin
        model_clear();
        model_loads = 0;
        #(TESTER_PERIOD);
        rstn = 1'b1;
        pause(period / 2);

        case_commands();
        case_invalid_command();
        case_aborted_code();
        case_dim_mid_code();
        case_entry_after_dim();
        case_rstn_sweep();
        case_stale_bits();
        case_at_speed();
        case_random();

        // Summary
        total_checks   = 0;
        total_failures = 0;
        $display("%-24s %8s %8s", "case", "checks", "failed");
        for (int index = 0; index < case_count; index++) begin
            $display("%-24s %8d %8d", case_names[index], case_checks[index], case_failures[index]);
            if (case_checks[index] == 0) begin
                $display("%s ran no check", case_names[index]);
                case_failures[index] = 1;
            end
            total_checks   += case_checks[index];
            total_failures += case_failures[index];
        end
        $display("random: %0d steps, %0d commands loaded", RANDOM_STEPS, random_loads);
        $write("test mode entered after 0 to 3 idle cycles:");
        foreach (entered_after_idle[index])
            $write(" %0s", entered_after_idle[index] ? "yes" : "no");
        $write("\n");
        if (messages > MESSAGE_LIMIT)
            $display("%0d more mismatches not shown", messages - MESSAGE_LIMIT);
        $display("failures = %0d", total_failures);
        $finish(0);
    end

endmodule
