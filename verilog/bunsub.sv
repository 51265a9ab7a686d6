// Behavioural view of bunsub for logic simulation: the calibration loop only.
// The DAC level follows the applied code with a first-order lag, and the
// comparator sets DUTY_HI at each falling CLK edge while CMP_EN is high when
// that level is above THRESHOLD (in LSB), holding it otherwise. A threshold of
// 15.5 ends the search at code 15, the typical calibrated code.
`timescale 1ns / 1ps

module bunsub #(
    parameter real THRESHOLD = 15.5,
    parameter real LAG_NS    = 12.0
) (
    inout  wire VDD,
    inout  wire VSS,
    input  wire RFP,
    input  wire RFN,
    input  wire LOP,
    input  wire LON,
    output wire IFP,
    output wire IFN,
    input  wire CLK,
    input  wire CMP_EN,
    input  wire D0,
    input  wire D1,
    input  wire D2,
    input  wire D3,
    input  wire D4,
    output logic DUTY_HI
);

    // analog pins, not modelled
    assign IFP = 1'bz;
    assign IFN = 1'bz;

    // A testbench may move the threshold between searches.
    real threshold = THRESHOLD;

    real level = 0.0;
    real target = 0.0;
    realtime updated = 0;
    realtime known_from = 0;
    logic code_known = 1'b0;

    wire [4:0] code = {D4, D3, D2, D1, D0};

    function automatic real settle(real from, real to, realtime elapsed);
        if (LAG_NS <= 0.0)
            return to;
        return to + (from - to) * $exp(-elapsed / LAG_NS);
    endfunction

    // Bring the level up to now and take the current code. After an unknown
    // code the level is unknown, so we restart it at the new code and count it
    // valid only five time constants later. This also covers a code that is
    // tied off and never changes.
    task automatic follow();
        level = settle(level, target, $realtime - updated);
        updated = $realtime;
        if ($isunknown(code)) begin
            code_known = 1'b0;
        end else begin
            if (!code_known) begin
                level = code;
                known_from = $realtime + 5.0 * LAG_NS;
            end
            code_known = 1'b1;
            target = code;
        end
    endtask

    always @(code)
        follow();

    // Comparator and SR latch. DUTY_HI is x until the first strobe that sees a
    // settled code with CMP_EN high, because the real latch powers up in either
    // state. An unknown CMP_EN or code at a strobe also gives x.
    always @(negedge CLK) begin
        follow();
        if (CMP_EN === 1'b1)
            DUTY_HI <= (code_known && $realtime >= known_from) ? (level > threshold) : 1'bx;
        else if (CMP_EN !== 1'b0)
            DUTY_HI <= 1'bx;
    end

endmodule
