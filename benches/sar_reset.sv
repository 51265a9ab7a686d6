// Reset test of sar_cal: any x or z on its outputs once reset has been asserted fails.
`timescale 1ns / 1ps

module sar_reset;

    localparam real PERIOD = 50.0;
    localparam real LIMIT = 1.0e4;
    localparam int ASSERTIONS = 4;

    logic clk;
    logic rst_n;
    logic duty_unknown;
    logic armed;
    logic [4:0] code;
    logic cmp_en;
    logic done;
    wire duty_view;
    wire duty_hi;

    int failures = 0;
    int edge_checks = 0;
    int assertions = 0;

    assign duty_hi = duty_unknown ? 1'bx : duty_view;

    bunsub analog (
        .VDD(), .VSS(), .RFP(), .RFN(), .LOP(), .LON(), .IFP(), .IFN(),
        .CLK(clk), .CMP_EN(cmp_en),
        .D0(code[0]), .D1(code[1]), .D2(code[2]), .D3(code[3]), .D4(code[4]),
        .DUTY_HI(duty_view)
    );

    sar_cal sar (
        .clk(clk), .rst_n(rst_n), .duty_hi(duty_hi),
        .code(code), .cmp_en(cmp_en), .done(done)
    );

    initial begin
        clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    initial begin
        #(LIMIT);
        $fatal(1, "sar_reset ran past its limit of %0.0f ns", LIMIT);
    end

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns, %s", $realtime, what);
    endtask

    // Each output is tested on its own because Icarus 13 gives 1 for
    // $isunknown of any concatenation.
    task automatic check(input string when);
        if ($isunknown(code) || $isunknown(cmp_en) || $isunknown(done))
            fail($sformatf("%s: code %b cmp_en %b done %b duty_hi %b",
                           when, code, cmp_en, done, duty_hi));
    endtask

    // every clock edge once reset has first been asserted
    always @(clk)
        if (armed) begin
            #0.1;
            edge_checks++;
            if (rst_n)
                check($sformatf("CLK edge %0d, reset high", edge_checks));
            else
                check($sformatf("CLK edge %0d, reset low", edge_checks));
        end

    // Assert reset now and release it at the first falling edge at least
    // width ns later.
    task automatic pulse(input real width);
        realtime low_until;
        rst_n = 1'b0;
        armed = 1'b1;
        assertions++;
        low_until = $realtime + width;
        #0.1 check("right after reset was asserted");
        do
            @(negedge clk);
        while ($realtime < low_until);
        rst_n = 1'b1;
        #0.1 check("right after reset was released");
    endtask

    initial begin
        armed = 1'b0;
        duty_unknown = 1'b0;

        // Power-up. The view's DUTY_HI is x until its first strobe with a
        // settled code, so the first decisions under reset are unknown.
        pulse(500.0);
        repeat (3) @(posedge clk);
        #10;

        // middle of a search, with an unknown comparator while reset is low
        duty_unknown = 1'b1;
        fork
            pulse(200.0);
            #150 duty_unknown = 1'b0;
        join
        repeat (5) @(posedge clk);
        #35;

        // middle of a search again, the comparator from the view
        pulse(200.0);
        repeat (12) @(posedge clk);

        // after done
        #20;
        pulse(200.0);
        repeat (12) @(posedge clk);
        #1;

        if (assertions != ASSERTIONS)
            fail($sformatf("reset was asserted %0d times, not %0d", assertions, ASSERTIONS));
        if (edge_checks < 2 * $rtoi($realtime / PERIOD) - 2)
            fail($sformatf("only %0d clock edges were checked", edge_checks));
        $display("clock edges checked: %0d", edge_checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
