// Successive-approximation search of the switch gate bias at start-up.
// Reset loads code 10000 with the comparator enabled. Each rising clock edge
// takes the comparator's last decision: a bit is kept when the duty is not
// high and cleared when it is, then the next bit is tried. Bits 3 and 2 get
// two clock periods each because their larger steps on VB settle slower;
// after bit 0 the code is held, the comparator is disabled and done rises.
`timescale 1ns / 1ps

module sar_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       duty_hi,
    output logic [4:0] code,
    output logic       cmp_en,
    output logic       done
);

    logic [2:0] step;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code   <= 5'b10000;
            step   <= 3'd0;
            cmp_en <= 1'b1;
            done   <= 1'b0;
        end else begin
            case (step)
                3'd0: begin
                    code[4] <= ~duty_hi;
                    code[3] <= 1'b1;
                end
                3'd2: begin
                    code[3] <= ~duty_hi;
                    code[2] <= 1'b1;
                end
                3'd4: begin
                    code[2] <= ~duty_hi;
                    code[1] <= 1'b1;
                end
                3'd5: begin
                    code[1] <= ~duty_hi;
                    code[0] <= 1'b1;
                end
                3'd6: begin
                    code[0] <= ~duty_hi;
                    cmp_en  <= 1'b0;
                    done    <= 1'b1;
                end
                default: ;
            endcase

            // settle periods for bits 3 and 2
            if (step != 3'd7)
                step <= step + 3'd1;
        end
    end

endmodule
