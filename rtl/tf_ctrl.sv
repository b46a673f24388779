// ----------------------------------------------------------------------------
// tf_ctrl.sv    test-mode controller on the 1.2 V rail
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module tf_ctrl (
    input  logic       TCK,
    input  logic       TDI,
    input  logic       RSTN,
    output logic       TEST,
    output logic       FORCE,
    output logic [3:0] SEL
);

    localparam logic [7:0] KEY  = 8'hB4;
    localparam logic [3:0] EXIT = 4'b0011;

    logic [7:0] shift;
    logic [1:0] count;
    logic [7:0] shift_next;
    logic [3:0] command;

    assign shift_next = {shift[6:0], TDI};
    assign command    = shift_next[3:0];

    // Every output is its own flip-flop, so a change of selection never
    // passes through a decoder and cannot glitch two gates on at once.
    always_ff @(posedge TCK or negedge RSTN) begin
        if (!RSTN) begin
            shift <= '0;
            count <= '0;
            TEST  <= 1'b0;
            FORCE <= 1'b0;
            SEL   <= '0;
        end else if (!TEST) begin
            if (shift_next == KEY) begin
                TEST  <= 1'b1;
                shift <= '0;
                count <= '0;
            end else begin
                shift <= shift_next;
            end
        end else if (count == 2'd3 && command == EXIT) begin
            // The register is cleared as well, so leftover command bits
            // cannot complete a key with fewer than eight new bits.
            TEST  <= 1'b0;
            FORCE <= 1'b0;
            SEL   <= '0;
            shift <= '0;
            count <= '0;
        end else begin
            shift <= shift_next;
            count <= count + 2'd1;
            if (count == 2'd3) begin
                FORCE <= command[3];
                SEL   <= command[2] ? 4'b0001 << command[1:0] : 4'b0000;
            end
        end
    end

endmodule
