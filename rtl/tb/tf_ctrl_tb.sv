// ----------------------------------------------------------------------------
// tf_ctrl_tb.sv    self-checking testbench of the test-mode controller
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tf_ctrl_tb;

    localparam real        HALF_PERIOD = 50.0;  // 10 MHz TCK
    localparam logic [7:0] KEY         = 8'hB4;
    localparam logic [3:0] EXIT        = 4'b0011;
    localparam int         SEED        = 20250613;
    localparam int         MAX_REPORTS = 40;

    logic       TCK  = 1'b0;
    logic       TDI  = 1'b0;
    logic       RSTN = 1'b1;
    logic       TEST;
    logic       FORCE;
    logic [3:0] SEL;

    int         failures = 0;
    int         checks   = 0;
    int         seed     = SEED;
    int         choice;
    bit         armed    = 1'b0;
    logic [7:0] pair;

    // wrong keys and command pairs
    // The pairs hold the exit code or the key off the nibble boundary.
    logic [7:0] wrong_keys[]    = '{8'hB5, 8'h4B, 8'h34, 8'hB0, 8'hF4, 8'h2D, 8'h5A};
    logic [7:0] command_pairs[] = '{8'h18, 8'h66, 8'hCC, 8'h01, 8'h19, 8'h0C, 8'hB4, 8'h4B};

    tf_ctrl dut (.*);

    // ========================================================================
    // Reference model
    // ========================================================================
    // The model keeps the bits received since the last clear instead of a
    // register and a counter, so it does not share the structure of the design.
    bit         model_bits[$];
    logic       model_test  = 1'b0;
    logic       model_force = 1'b0;
    logic [3:0] model_sel   = 4'b0000;

    function automatic logic [7:0] model_last_byte();
        logic [7:0] value = '0;
        for (int i = 0; i < 8; i++)
            value = {value[6:0], model_bits[model_bits.size() - 8 + i]};
        return value;
    endfunction

    task automatic model_reset();
        model_bits.delete();
        model_test  = 1'b0;
        model_force = 1'b0;
        model_sel   = 4'b0000;
    endtask

    task automatic model_clock(input bit value);
        logic [3:0] command;

        model_bits.push_back(value);
        if (!model_test) begin
            if (model_bits.size() >= 8 && model_last_byte() == KEY) begin
                model_test = 1'b1;
                model_bits.delete();
            end else if (model_bits.size() > 8) begin
                void'(model_bits.pop_front());
            end
        end else if (model_bits.size() == 4) begin
            command = {model_bits[0], model_bits[1], model_bits[2], model_bits[3]};
            model_bits.delete();
            if (command == EXIT) begin
                model_reset();
            end else begin
                model_force = command[3];
                model_sel   = command[2] ? (4'b0001 << command[1:0]) : 4'b0000;
            end
        end
    endtask

    // ========================================================================
    // Checks
    // ========================================================================
    function automatic void fail(input string message);
        failures++;
        if (failures <= MAX_REPORTS)
            $display("FAIL  %0t  %s", $realtime, message);
    endfunction

    task automatic expect_outputs(input logic test, input logic force_value,
                                  input logic [3:0] sel, input string label);
        checks++;
        if ({TEST, FORCE, SEL} !== {test, force_value, sel})
            fail($sformatf("%s: TEST FORCE SEL = %b %b %b, expected %b %b %b",
                           label, TEST, FORCE, SEL, test, force_value, sel));
    endtask

    task automatic compare_model(input string label);
        expect_outputs(model_test, model_force, model_sel, label);
    endtask

    task automatic check_rules(input string label);
        checks++;
        // Icarus misreads $isunknown on a concatenation, so XOR reduction is used.
        if ((^{TEST, FORCE, SEL}) === 1'bx)
            fail($sformatf("%s: unknown output %b %b %b", label, TEST, FORCE, SEL));
        else if ($countones(SEL) > 1)
            fail($sformatf("%s: two gates on, SEL = %b", label, SEL));
        else if (!TEST && (FORCE || SEL != 4'b0000))
            fail($sformatf("%s: FORCE %b SEL %b while TEST low", label, FORCE, SEL));
    endtask

    // SEL is watched on every change, so even a zero-width overlap fails.
    always @(SEL) begin
        if ($countones(SEL) > 1)
            fail($sformatf("two gates on, SEL = %b", SEL));
    end

    // TEST and the gates settle at the same edge, so the rules are read
    // after the outputs have settled rather than at each delta.
    always @(TEST or FORCE or SEL) begin
        #1;
        if (armed)
            check_rules("monitor");
    end

    // ========================================================================
    // Stimulus
    // ========================================================================
    string section = "start";

    task automatic clock_bit(input bit value);
        TDI = value;
        #(HALF_PERIOD) TCK = 1'b1;
        if (RSTN)
            model_clock(value);
        #1;
        compare_model($sformatf("%s, bit %0d", section, value));
        check_rules(section);
        #(HALF_PERIOD - 1) TCK = 1'b0;
    endtask

    task automatic send(input logic [31:0] value, input int bits);
        for (int i = bits - 1; i >= 0; i--)
            clock_bit(value[i]);
    endtask

    task automatic send_key();
        send(KEY, 8);
    endtask

    task automatic send_command(input logic [3:0] command);
        send(command, 4);
    endtask

    task automatic reset();
        #10 RSTN = 1'b0;
        model_reset();
        #10;
        expect_outputs(1'b0, 1'b0, 4'b0000, {section, ", in reset"});
        RSTN = 1'b1;
        #10;
        expect_outputs(1'b0, 1'b0, 4'b0000, {section, ", after reset"});
    endtask

    task automatic begin_section(input string name);
        section = name;
        $display("----  %s", name);
    endtask

    function automatic logic [3:0] sel_of(input logic [3:0] command);
        return command[2] ? (4'b0001 << command[1:0]) : 4'b0000;
    endfunction

    // ========================================================================
    // Tests
    // ========================================================================
    initial begin
        $timeformat(-9, 0, " ns", 0);
        #20;
        reset();
        armed = 1'b1;

        // ---- key entry -----------------------------------------------------
        begin_section("key entry");
        reset();
        for (int i = 7; i >= 1; i--) begin
            clock_bit(KEY[i]);
            expect_outputs(1'b0, 1'b0, 4'b0000, "key, before the last bit");
        end
        clock_bit(KEY[0]);
        expect_outputs(1'b1, 1'b0, 4'b0000, "key, last bit");

        // The noise is chosen so that it holds no copy of the key.
        begin_section("key after noise");
        reset();
        send(8'h3C, 8);
        send(8'h0F, 5);
        send_key();
        expect_outputs(1'b1, 1'b0, 4'b0000, "key after noise");

        // ---- wrong keys ----------------------------------------------------
        begin_section("wrong keys");
        foreach (wrong_keys[i]) begin
            reset();
            send(wrong_keys[i], 8);
            expect_outputs(1'b0, 1'b0, 4'b0000, $sformatf("wrong key %h", wrong_keys[i]));
        end
        for (int bit_index = 0; bit_index < 8; bit_index++) begin
            reset();
            send(KEY ^ (8'h01 << bit_index), 8);
            expect_outputs(1'b0, 1'b0, 4'b0000, $sformatf("key with bit %0d flipped", bit_index));
        end

        begin_section("every byte after reset");
        for (int value = 0; value < 256; value++) begin
            reset();
            send(value, 8);
            expect_outputs(value == KEY, 1'b0, 4'b0000, $sformatf("byte %h", value));
        end

        // ---- stuck TDI -----------------------------------------------------
        begin_section("stuck-low TDI");
        reset();
        for (int i = 0; i < 300; i++) begin
            clock_bit(1'b0);
            expect_outputs(1'b0, 1'b0, 4'b0000, "stuck-low TDI");
        end

        begin_section("stuck-high TDI");
        reset();
        for (int i = 0; i < 300; i++) begin
            clock_bit(1'b1);
            expect_outputs(1'b0, 1'b0, 4'b0000, "stuck-high TDI");
        end

        // ---- commands ------------------------------------------------------
        begin_section("every command");
        for (int command = 0; command < 16; command++) begin
            if (command == EXIT)
                continue;
            reset();
            send_key();
            send_command(command);
            expect_outputs(1'b1, command[3], sel_of(command), $sformatf("command %b", command[3:0]));
        end

        begin_section("command held until fourth edge");
        reset();
        send_key();
        send_command(4'b0101);
        send(4'b1110 >> 1, 3);
        expect_outputs(1'b1, 1'b0, 4'b0010, "three bits of the next command");
        clock_bit(1'b0);
        expect_outputs(1'b1, 1'b1, 4'b0100, "fourth edge");

        begin_section("selection walk");
        reset();
        send_key();
        for (int round = 0; round < 2; round++) begin
            for (int index = 0; index < 4; index++) begin
                send_command({round[0], 1'b1, index[1:0]});
                expect_outputs(1'b1, round[0], 4'b0001 << index, $sformatf("select %0d", index));
            end
            send_command({round[0], 3'b000});
            expect_outputs(1'b1, round[0], 4'b0000, "EN low");
        end
        send_command(4'b1110);
        send_command(4'b0010);
        expect_outputs(1'b1, 1'b0, 4'b0000, "EN low with SEL 2");

        begin_section("exit");
        reset();
        send_key();
        send_command(4'b1111);
        expect_outputs(1'b1, 1'b1, 4'b1000, "FORCE and SEL 3");
        send_command(EXIT);
        expect_outputs(1'b0, 1'b0, 4'b0000, "exit");

        // ---- exit faults ---------------------------------------------------
        begin_section("key then 0xB");
        reset();
        send_key();
        send_command(4'hB);
        expect_outputs(1'b1, 1'b1, 4'b0000, "key then 0xB");

        begin_section("every pair of commands");
        for (int first = 0; first < 16; first++) begin
            if (first == EXIT)
                continue;
            for (int second = 0; second < 16; second++) begin
                reset();
                send_key();
                send_command(first);
                send_command(second);
                if (second == EXIT)
                    expect_outputs(1'b0, 1'b0, 4'b0000, "pair ending in exit");
                else
                    expect_outputs(1'b1, second[3], sel_of(second),
                                   $sformatf("pair %h %h", first, second));
            end
        end

        begin_section("exit pattern across nibbles");
        foreach (command_pairs[i]) begin
            pair = command_pairs[i];
            reset();
            send_key();
            send_command(4'h5);
            send(pair, 8);
            expect_outputs(1'b1, pair[3], sel_of(pair[3:0]), $sformatf("commands %h", pair));
        end

        begin_section("key and exit bits in test mode");
        reset();
        send_key();
        for (int offset = 1; offset < 4; offset++) begin
            send(4'b0000, offset);
            send_key();
            send(EXIT, 4);
            send(4'b0000, 4 - offset);
            expect_outputs(1'b1, model_force, model_sel, $sformatf("offset %0d", offset));
        end

        begin_section("exit then 0x4");
        for (int previous = 0; previous < 16; previous++) begin
            if (previous == EXIT)
                continue;
            reset();
            send_key();
            send_command(previous);
            send_command(EXIT);
            send_command(4'h4);
            expect_outputs(1'b0, 1'b0, 4'b0000, $sformatf("%h, exit, 0x4", previous));
            send_command(4'h4);
            expect_outputs(1'b0, 1'b0, 4'b0000, $sformatf("%h, exit, 0x44", previous));
        end

        begin_section("every byte after exit");
        for (int previous = 0; previous < 16; previous++) begin
            if (previous == EXIT)
                continue;
            for (int value = 0; value < 256; value++) begin
                reset();
                send_key();
                send_command(previous);
                send_command(EXIT);
                send(value, 8);
                expect_outputs(value == KEY, 1'b0, 4'b0000,
                               $sformatf("%h, exit, byte %h", previous, value));
            end
        end

        begin_section("short key after exit");
        for (int length = 1; length < 8; length++) begin
            reset();
            send_key();
            send_command(4'hB);
            send_command(EXIT);
            send(KEY, length);
            expect_outputs(1'b0, 1'b0, 4'b0000, $sformatf("last %0d key bits", length));
        end

        begin_section("re-entry");
        reset();
        send_key();
        send_command(4'h6);
        send_command(EXIT);
        send_key();
        expect_outputs(1'b1, 1'b0, 4'b0000, "key after exit");
        send_command(4'h7);
        expect_outputs(1'b1, 1'b0, 4'b1000, "command after re-entry");
        send_command(EXIT);
        send(2'b00, 2);
        send_key();
        send_command(4'hD);
        expect_outputs(1'b1, 1'b1, 4'b0010, "re-entry after padding");

        // ---- reset in the middle -------------------------------------------
        begin_section("reset during a command");
        reset();
        send_key();
        send_command(4'h5);
        send(2'b11, 2);
        #10 RSTN = 1'b0;
        model_reset();
        #1 expect_outputs(1'b0, 1'b0, 4'b0000, "reset is asynchronous");
        send(2'b11, 2);
        expect_outputs(1'b0, 1'b0, 4'b0000, "clocks during reset");
        #10 RSTN = 1'b1;
        send(2'b11, 2);
        send_command(4'h6);
        expect_outputs(1'b0, 1'b0, 4'b0000, "command after reset");
        send_key();
        send_command(4'h6);
        expect_outputs(1'b1, 1'b0, 4'b0100, "key and command after reset");

        begin_section("reset while TCK high");
        send(1'b0, 1);
        TDI = 1'b1;
        #(HALF_PERIOD) TCK = 1'b1;
        #10 RSTN = 1'b0;
        model_reset();
        #1 expect_outputs(1'b0, 1'b0, 4'b0000, "reset while TCK high");
        #10 RSTN = 1'b1;
        #(HALF_PERIOD - 21) TCK = 1'b0;
        send_command(4'h6);
        expect_outputs(1'b0, 1'b0, 4'b0000, "command after reset");

        begin_section("reset during the key");
        for (int split = 1; split < 8; split++) begin
            reset();
            send(KEY >> split, 8 - split);
            reset();
            send(KEY, split);
            expect_outputs(1'b0, 1'b0, 4'b0000, $sformatf("key split at %0d", split));
            send_key();
            expect_outputs(1'b1, 1'b0, 4'b0000, "full key after split");
        end

        begin_section("reset then key realigns commands");
        reset();
        send_key();
        send(3'b010, 3);
        reset();
        send_key();
        send_command(4'hC);
        expect_outputs(1'b1, 1'b1, 4'b0001, "aligned after reset");

        // ---- random streams ------------------------------------------------
        // Keys and exits are planted often, so the stream spends most of its
        // time in test mode.
        begin_section("random streams");
        reset();
        for (int step = 0; step < 4000; step++) begin
            choice = $unsigned($random(seed)) % 100;
            if (choice < 8)
                send_key();
            else if (choice < 14)
                send_command(EXIT);
            else if (choice < 50)
                send_command($random(seed));
            else if (choice < 51)
                reset();
            else
                send($random(seed), 1 + $unsigned($random(seed)) % 3);
        end

        #100;
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
