// Self-checking testbench of sar_cal around the behavioural view of bunsub.
`timescale 1ns / 1ps

module sar_bench;

    localparam real PERIOD = 50.0;
    localparam real LAG = 12.0;
    localparam real LIMIT = 1.0e6;
    localparam int HOLD = 6;

    // The 12 ns lag leaves about 0.25 LSB of bit 1's 2-LSB step unsettled when
    // it is judged, so a threshold that near a code boundary can end one code
    // across it. We allow that for thresholds within a quarter LSB of a
    // boundary and judge every other threshold exactly.
    localparam real NEAR = 0.25;

    typedef enum {LOOP, STUCK_LOW, STUCK_HIGH} comparator_t;

    logic clk;
    logic rst_n;
    logic [4:0] code;
    logic cmp_en;
    logic done;
    wire duty_view;
    wire duty_hi;
    comparator_t comparator;

    int failures = 0;
    int searches = 0;
    int near_total = 0;
    int near_moved = 0;

    assign duty_hi = comparator == STUCK_LOW  ? 1'b0 :
                     comparator == STUCK_HIGH ? 1'b1 : duty_view;

    bunsub #(.LAG_NS(LAG)) analog (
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

    // The bench ends without a result line if it runs past the limit.
    initial begin
        #(LIMIT);
        $fatal(1, "sar_bench ran past its limit of %0.0f ns", LIMIT);
    end

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns, %s", $realtime, what);
    endtask

    // ideal search
    function automatic logic [4:0] ideal_code(input real threshold);
        logic [4:0] trial = 5'b0;
        for (int b = 4; b >= 0; b--) begin
            trial[b] = 1'b1;
            if (trial > threshold)
                trial[b] = 1'b0;
        end
        return trial;
    endfunction

    // bits decided and the bit on trial after each rising edge of a search
    function automatic logic [4:0] decided_after(input int edges);
        case (edges)
            0:       return 5'b00000;
            1, 2:    return 5'b10000;
            3, 4:    return 5'b11000;
            5:       return 5'b11100;
            6:       return 5'b11110;
            default: return 5'b11111;
        endcase
    endfunction

    function automatic logic [4:0] trial_after(input int edges);
        case (edges)
            0:       return 5'b10000;
            1, 2:    return 5'b01000;
            3, 4:    return 5'b00100;
            5:       return 5'b00010;
            6:       return 5'b00001;
            default: return 5'b00000;
        endcase
    endfunction

    task automatic expect_reset(input string when);
        if (code !== 5'b10000 || cmp_en !== 1'b1 || done !== 1'b0)
            fail($sformatf("%s: code %b cmp_en %b done %b, not the reset values",
                           when, code, cmp_en, done));
    endtask

    // Assert reset now, check the outputs right away and at every clock edge,
    // and release at the first falling edge at least width ns later.
    task automatic recalibrate(input real width);
        realtime low_until;
        rst_n = 1'b0;
        low_until = $realtime + width;
        #0.1 expect_reset("right after reset was asserted");
        forever begin
            @(clk);
            if (clk === 1'b0 && $realtime >= low_until)
                break;
            #0.1 expect_reset("while reset is low");
        end
        rst_n = 1'b1;
    endtask

    // Follow a search for the given number of rising edges and check its
    // schedule. A full search also runs HOLD edges past done and must end
    // between lowest and highest.
    task automatic search(input string label, input int edges,
                          input int lowest = 0, input int highest = 31);
        logic [4:0] previous;
        logic [4:0] kept;
        previous = code;
        for (int n = 1; n <= edges; n++) begin
            @(posedge clk);
            #0.1;
            kept = decided_after(n - 1);
            if ((code & kept) !== (previous & kept))
                fail($sformatf("%s: edge %0d changed a decided bit, %b to %b", label, n, previous, code));
            if ((code & ~decided_after(n)) !== trial_after(n))
                fail($sformatf("%s: edge %0d left code %b, trial bits should be %b",
                               label, n, code, trial_after(n)));
            if (done !== (n >= 7) || cmp_en !== (n < 7))
                fail($sformatf("%s: after edge %0d done %b cmp_en %b", label, n, done, cmp_en));
            previous = code;
        end
        if (edges >= 7) begin
            searches++;
            if ($isunknown(code) || code < lowest || code > highest)
                fail($sformatf("%s: final code %0d, expected %0d to %0d", label, code, lowest, highest));
        end
    endtask

    task automatic calibrate(input string label, input int lowest, input int highest);
        recalibrate(200.0);
        search(label, 7 + HOLD, lowest, highest);
    endtask

    // threshold sweep
    task automatic sweep();
        real threshold;
        real offsets [5] = '{0.5, 0.35, 0.65, 0.1, 0.9};
        int ideal;
        int boundary;
        for (int k = 0; k < 32; k++) begin
            foreach (offsets[i]) begin
                threshold = k + offsets[i];
                analog.threshold = threshold;
                ideal = ideal_code(threshold);
                boundary = $rtoi(threshold + 0.5);
                if (threshold - boundary < NEAR && boundary - threshold < NEAR
                        && boundary >= 1 && boundary <= 31) begin
                    near_total++;
                    calibrate($sformatf("threshold %0.2f", threshold), boundary - 1, boundary);
                    if (code != ideal)
                        near_moved++;
                end else begin
                    calibrate($sformatf("threshold %0.2f", threshold), ideal, ideal);
                end
            end
        end
    endtask

    // A comparator stuck low or high (with no LO, say) runs the search to one
    // end, and the next reset must calibrate normally.
    task automatic stuck(input comparator_t fault, input int end_code,
                         input real threshold, input int normal_code);
        comparator = fault;
        calibrate($sformatf("comparator %s", fault.name()), end_code, end_code);
        comparator = LOOP;
        analog.threshold = threshold;
        calibrate($sformatf("threshold %0.2f after %s", threshold, fault.name()),
                  normal_code, normal_code);
    endtask

    // Abort a search after some rising edges, at a point while CLK is high or
    // low, with a new threshold.
    task automatic abort(input int edges, input real delay, input real threshold);
        analog.threshold = 26.5;
        recalibrate(200.0);
        search($sformatf("search aborted after edge %0d", edges), edges);
        #(delay);
        analog.threshold = threshold;
        calibrate($sformatf("threshold %0.2f after an abort at edge %0d", threshold, edges),
                  ideal_code(threshold), ideal_code(threshold));
    endtask

    initial begin
        comparator = LOOP;

        // power-up, with the view's own threshold
        recalibrate(500.0);
        search("power-up", 7 + HOLD, 15, 15);

        $display("judging: thresholds %0.2f LSB or more from a code boundary must end at the ideal code, nearer ones may end one code across it",
                 NEAR);
        sweep();
        $display("near-boundary thresholds ending one code across the boundary: %0d of %0d",
                 near_moved, near_total);

        stuck(STUCK_LOW, 31, 9.5, 9);
        stuck(STUCK_HIGH, 0, 20.5, 20);

        for (int n = 1; n <= 7; n++)
            abort(n, n % 2 ? 10.0 : 35.0, 3.5 + 4 * n);

        $display("searches checked: %0d", searches);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
