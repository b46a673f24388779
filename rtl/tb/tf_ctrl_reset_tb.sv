// ----------------------------------------------------------------------------
// tf_ctrl_reset_tb.sv    reset from unknown state of the controller
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tf_ctrl_reset_tb;

    localparam int SEED   = 20250614;
    localparam int TRIALS = 500;

    logic       TCK;
    logic       TDI;
    logic       RSTN;
    logic       TEST;
    logic       FORCE;
    logic [3:0] SEL;

    int unknowns = 0;
    int seed     = SEED;

    logic [7:0] planted_shift;
    logic [1:0] planted_count;
    logic       planted_test;
    logic       planted_force;
    logic [3:0] planted_sel;

    tf_ctrl dut (.*);

    // ========================================================================
    // Helpers
    // ========================================================================
    function automatic logic random_level();
        case ($unsigned($random(seed)) % 4)
            0:       return 1'b0;
            1:       return 1'b1;
            2:       return 1'bx;
            default: return 1'bz;
        endcase
    endfunction

    function automatic logic [7:0] random_byte();
        logic [7:0] value;
        for (int i = 0; i < 8; i++)
            value[i] = random_level();
        return value;
    endfunction

    task automatic count_unknowns(input string label);
        logic [5:0] outputs = {TEST, FORCE, SEL};
        for (int i = 0; i < 6; i++) begin
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
                unknowns++;
                $display("UNKNOWN  %0t  %s: TEST FORCE SEL = %b %b %b",
                         $realtime, label, TEST, FORCE, SEL);
            end
        end
    endtask

    // Force and release leave the register holding the value until the next
    // assignment, which plants an arbitrary pre-state.
    task plant_state();
        planted_shift = random_byte();
        planted_count = random_byte();
        planted_test  = random_level();
        planted_force = random_level();
        planted_sel   = random_byte();
        force dut.shift = planted_shift;
        force dut.count = planted_count;
        force dut.TEST  = planted_test;
        force dut.FORCE = planted_force;
        force dut.SEL   = planted_sel;
        #1;
        release dut.shift;
        release dut.count;
        release dut.TEST;
        release dut.FORCE;
        release dut.SEL;
    endtask

    task automatic toggle_unknown(input int edges);
        for (int i = 0; i < edges; i++) begin
            TDI = random_level();
            #7 TCK = random_level();
        end
    endtask

    // ========================================================================
    // Trials
    // ========================================================================
    initial begin
        $timeformat(-9, 0, " ns", 0);

        // ---- power-up ------------------------------------------------------
        #5 toggle_unknown(4);
        RSTN = 1'b0;
        #3 count_unknowns("power-up, reset asserted");
        toggle_unknown(6);
        count_unknowns("power-up, clocks in reset");
        TCK = 1'b0;
        #10 RSTN = 1'b1;
        #10 count_unknowns("power-up, reset released");

        // ---- random pre-states ---------------------------------------------
        for (int trial = 0; trial < TRIALS; trial++) begin
            RSTN = 1'b1;
            plant_state();
            toggle_unknown(1 + $unsigned($random(seed)) % 4);

            // reset arrives as unknown, low, or together with a clock edge
            case ($unsigned($random(seed)) % 3)
                0: begin
                    RSTN = 1'bx;
                    #2 RSTN = 1'b0;
                end
                1: RSTN = 1'b0;
                default: begin
                    TCK  = 1'b0;
                    #2;
                    TCK  = 1'b1;
                    RSTN = 1'b0;
                end
            endcase
            #3 count_unknowns($sformatf("trial %0d, reset asserted", trial));

            toggle_unknown(1 + $unsigned($random(seed)) % 4);
            count_unknowns($sformatf("trial %0d, clocks in reset", trial));

            // release with the clock still and the data unknown
            TCK = 1'b0;
            TDI = 1'bx;
            #10 RSTN = 1'b1;
            #10 count_unknowns($sformatf("trial %0d, reset released", trial));

            // known clocks after release
            for (int i = 0; i < 4; i++) begin
                TDI = $random(seed);
                #10 TCK = 1'b1;
                #10 TCK = 1'b0;
            end
            count_unknowns($sformatf("trial %0d, clocks after release", trial));
        end

        $display("unknowns = %0d", unknowns);
        $finish;
    end

endmodule
