// Reset test of the offset calibration

`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD        = 250.0;
    localparam int  SYNC_CLOCKS   = 2;
    localparam int  SETTLE_CLOCKS = 256;
    localparam int  WINDOW_CLOCKS = 16384;

    // Count phase edges from the first rising edge after release
    // The synchroniser takes two edges and the next one raises cal. The last
    // edge of a window loads its result.
    localparam int CAL_RISE       = SYNC_CLOCKS + 1;
    localparam int CAL_FIRST      = CAL_RISE + SETTLE_CLOCKS + 1;
    localparam int CAL_LAST       = CAL_FIRST + WINDOW_CLOCKS - 1;
    localparam int WINDOW_FIRST   = CAL_LAST + SETTLE_CLOCKS + 1;
    localparam int WINDOW_LAST    = WINDOW_FIRST + WINDOW_CLOCKS - 1;
    localparam int CHECKED_CLOCKS = 8;

    logic               clk = 1'b0;
    logic               rst_n;
    logic               dout;
    logic               cal;
    logic signed [15:0] offset_word;
    logic               offset_valid;
    logic signed [16:0] count;
    logic               valid;

    logic [35:0] unknown = '0;
    int          errors = 0;
    int          edges = 0;
    logic [15:0] lfsr = 16'hace1;
    int          expected_offset = 0;
    int          expected_window = 0;

    offset_cal dut (
        .clk          (clk),
        .rst_n        (rst_n),
        .dout         (dout),
        .cal          (cal),
        .offset_word  (offset_word),
        .offset_valid (offset_valid),
        .count        (count),
        .valid        (valid)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Record every unknown output bit
    task automatic sample();
        logic [35:0] outputs;
        outputs = {cal, offset_word, offset_valid, count, valid};
        for (int i = 0; i < 36; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown[i] = 1'b1;
    endtask

    task automatic expect_outputs(input string where, input logic cal_expected);
        if (cal !== cal_expected || offset_word !== 16'sd0 || offset_valid !== 1'b0 ||
            count !== 17'sd0 || valid !== 1'b0) begin
            $display("error: %s: cal %b offset_word %0d offset_valid %b count %0d valid %b",
                     where, cal, offset_word, offset_valid, count, valid);
            errors++;
        end
    endtask

    // Drive the next bit between rising edges
    // Bits that the block must discard are left unknown, so a discarded
    // sample that leaks into a count shows up as unknown outputs.
    task automatic drive_next(input int next_edge);
        logic bit_value;
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[14] ^ lfsr[12] ^ lfsr[3]};
        bit_value = lfsr[0];
        if (next_edge >= CAL_FIRST && next_edge <= CAL_LAST) begin
            dout = bit_value;
            expected_offset += bit_value ? 1 : -1;
        end else if (next_edge >= WINDOW_FIRST && next_edge <= WINDOW_LAST) begin
            dout = bit_value;
            expected_window += bit_value ? 1 : -1;
        end else begin
            dout = 1'bx;
        end
    endtask

    initial begin
        $timeformat(-9, 0, " ns", 0);
        rst_n = 1'bx;
        dout  = 1'bx;

        // Power up with reset and data unknown
        $display("power-up, reset and data unknown for 4 clocks");
        repeat (4) @(negedge clk);

        // Assert reset between edges
        #37;
        rst_n = 1'b0;
        #1;
        $display("reset asserted at %t", $time);
        sample();
        expect_outputs("at reset assertion", 1'b0);

        repeat (4) begin
            @(negedge clk);
            sample();
            expect_outputs("during reset", 1'b0);
        end

        // Release reset after a falling edge
        #10;
        rst_n = 1'b1;
        $display("reset released at %t", $time);
        drive_next(1);

        while (edges < WINDOW_LAST + 2) begin
            @(posedge clk);
            edges++;
            @(negedge clk);
            sample();
            drive_next(edges + 1);

            if (edges <= CHECKED_CLOCKS)
                expect_outputs($sformatf("clock %0d after release", edges), edges >= CAL_RISE);

            if (edges == CAL_RISE)
                $display("clock %0d: cal %b", edges, cal);

            if (edges < CAL_LAST && (cal !== 1'b1 && edges >= CAL_RISE)) begin
                $display("error: clock %0d: cal fell during calibration", edges);
                errors++;
            end

            if (edges == CAL_LAST) begin
                $display("clock %0d: cal %b, offset_word %0d, offset_valid %b (expected %0d)",
                         edges, cal, offset_word, offset_valid, expected_offset);
                if (cal !== 1'b0 || offset_valid !== 1'b1 || offset_word !== 16'(expected_offset)) begin
                    $display("error: calibration result");
                    errors++;
                end
            end

            if (valid === 1'b1 && edges != WINDOW_LAST) begin
                $display("error: clock %0d: valid outside the window end", edges);
                errors++;
            end

            if (edges == WINDOW_LAST) begin
                $display("clock %0d: count %0d, valid %b (expected %0d)",
                         edges, count, valid, expected_window - expected_offset);
                if (valid !== 1'b1 || count !== 17'(expected_window - expected_offset)) begin
                    $display("error: first window result");
                    errors++;
                end
            end
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        if (errors != 0)
            $fatal(1, "%0d checks failed", errors);
        $finish(0);
    end

endmodule
