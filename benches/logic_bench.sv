// Calibration logic around the modulator model

`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD        = 250.0;
    localparam real FULL_SCALE    = 0.030;
    localparam int  SYNC_CLOCKS   = 2;
    localparam int  SETTLE_CLOCKS = 256;
    localparam int  WINDOW_CLOCKS = 16384;

    // Edges after release, counted from 1
    localparam int CAL_FIRST    = SYNC_CLOCKS + 1 + SETTLE_CLOCKS + 1;
    localparam int CAL_LAST     = CAL_FIRST + WINDOW_CLOCKS - 1;
    localparam int WINDOW_FIRST = CAL_LAST + SETTLE_CLOCKS + 1;

    // Tolerances against the given offset and input
    // With k1 = 1 and no leak or noise, the first integrator gives exactly
    //   dac * sum(y) = N * (u + offset) - (x1_end - x1_start)
    // over a window of N clocks. For this loop x1[n] = q[n-2] - q[n-1], where
    // q = dac * y - v is the quantisation error, and |q| <= dac while
    // |v| <= 2 * dac, so |x1| <= 2 * dac and one window count lies within
    // 4 counts of N * (u + offset) / dac. The output subtracts two such counts,
    // so it lies within 8. The bound on x1 is checked at every counted clock,
    // because the tolerances rest on it.
    localparam real X1_BOUND_DAC    = 2.0;
    localparam real WORD_TOLERANCE  = 4.0;
    localparam real COUNT_TOLERANCE = 8.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        direct = 1'b0;
    logic        direct_bit = 1'b0;
    logic        model_dout;
    logic        dout;
    logic        cal;
    logic [15:0] offset_word;
    logic        offset_valid;
    logic [16:0] count;
    logic        valid;
    real         inp = 0.0;
    real         inn = 0.0;

    modulator_model modulator (
        .clk  (clk),
        .cal  (cal),
        .inp  (inp),
        .inn  (inn),
        .dout (model_dout)
    );

    assign dout = direct ? direct_bit : model_dout;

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

    string run_name;
    real   dac, k1, offset_normal, offset_cal;
    int    checks = 0;
    int    failures = 0;
    int    edges = 0;
    int    own_cal = 0;
    int    own_window = 0;
    int    own_last_window = 0;
    real   x1_peak = 0.0;

    function automatic void check(input string what, input bit passed, input string detail);
        checks++;
        if (!passed) begin
            failures++;
            $display("FAIL %s: %s: %s", run_name, what, detail);
        end
    endfunction

    function automatic int offset_value();
        return int'($signed(offset_word));
    endfunction

    function automatic int count_value();
        return int'($signed(count));
    endfunction

    function automatic bit near(input real value, input real expected, input real tolerance);
        return value >= expected - tolerance && value <= expected + tolerance;
    endfunction

    function automatic bit window_end(input int edge_number);
        return edge_number >= WINDOW_FIRST &&
               (edge_number - WINDOW_FIRST) % WINDOW_CLOCKS == WINDOW_CLOCKS - 1;
    endfunction

    function automatic int window_last_edge(input int window);
        return WINDOW_FIRST + (window + 1) * WINDOW_CLOCKS - 1;
    endfunction

    // Count DOUT as the block should see it
    always @(posedge clk) begin
        if (rst_n) begin
            edges++;
            if (edges >= CAL_FIRST && edges <= CAL_LAST)
                own_cal += dout ? 1 : -1;
            if (edges >= WINDOW_FIRST) begin
                own_window += dout ? 1 : -1;
                if (window_end(edges)) begin
                    own_last_window = own_window;
                    own_window = 0;
                end
            end
            if (!direct && edges >= CAL_FIRST && (edges <= CAL_LAST || edges >= WINDOW_FIRST)) begin
                if (modulator.x1 > x1_peak) x1_peak = modulator.x1;
                if (-modulator.x1 > x1_peak) x1_peak = -modulator.x1;
            end
        end
    end

    // Compare the strobes with their expected values on every clock
    // A strobe that is wrong on many clocks is one failed check, which names
    // the first clock and the number of clocks.
    int    strobe_errors [3] = '{0, 0, 0};
    string strobe_first [3];
    string strobe_names [3] = '{"cal", "offset_valid", "valid"};

    function automatic void compare_strobe(input int index, input logic value, input bit expected);
        if (value !== expected) begin
            if (strobe_errors[index] == 0)
                strobe_first[index] = $sformatf("clock %0d after release: %b", edges, value);
            strobe_errors[index]++;
        end
    endfunction

    always @(negedge clk) begin
        if (rst_n && edges > 0) begin
            compare_strobe(0, cal, edges > SYNC_CLOCKS && edges < CAL_LAST);
            compare_strobe(1, offset_valid, edges >= CAL_LAST);
            compare_strobe(2, valid, window_end(edges));
            if (edges == CAL_LAST)
                check("offset word against own count", offset_value() == own_cal,
                      $sformatf("offset_word %0d, own count %0d", offset_value(), own_cal));
            if (window_end(edges))
                check("count against own counts", count_value() == own_last_window - own_cal,
                      $sformatf("clock %0d: count %0d, own %0d - %0d", edges, count_value(),
                                own_last_window, own_cal));
        end
    end

    task automatic check_strobes();
        for (int index = 0; index < 3; index++)
            check({strobe_names[index], " on every clock"}, strobe_errors[index] == 0,
                  $sformatf("wrong on %0d clocks, first at %s", strobe_errors[index], strobe_first[index]));
    endtask

    task automatic start(input string where);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        $display("%s: reset released %s", run_name, where);
    endtask

    // Assert reset between edges and check that every output clears at once
    task automatic interrupt(input string where);
        #30;
        rst_n = 1'b0;
        #1;
        check({"outputs cleared by reset ", where},
              cal === 1'b0 && offset_word === 16'd0 && offset_valid === 1'b0 &&
              count === 17'd0 && valid === 1'b0,
              $sformatf("cal %b offset_word %h offset_valid %b count %h valid %b",
                        cal, offset_word, offset_valid, count, valid));
        repeat (3) begin
            @(negedge clk);
            check({"outputs held in reset ", where},
                  cal === 1'b0 && offset_valid === 1'b0 && valid === 1'b0 &&
                  offset_word === 16'd0 && count === 17'd0,
                  $sformatf("cal %b offset_valid %b valid %b", cal, offset_valid, valid));
        end
        edges = 0;
        own_cal = 0;
        own_window = 0;
        $display("%s: reset %s", run_name, where);
    endtask

    task automatic wait_edge(input int edge_number);
        while (edges < edge_number) @(negedge clk);
    endtask

    task automatic set_input(input real shunt);
        inp = shunt / 2.0;
        inn = -shunt / 2.0;
    endtask

    task automatic check_offset_word();
        real expected;
        wait_edge(CAL_LAST);
        expected = WINDOW_CLOCKS * offset_cal / (k1 * dac);
        $display("%s: offset_word %0d, expected %.1f", run_name, offset_value(), expected);
        check("offset word against the given offset", near(offset_value(), expected, WORD_TOLERANCE),
              $sformatf("offset_word %0d, expected %.1f within %.0f", offset_value(), expected,
                        WORD_TOLERANCE));
    endtask

    task automatic check_window(input int window, input real shunt);
        real expected;
        wait_edge(window_last_edge(window));
        expected = WINDOW_CLOCKS * (shunt + (offset_normal - offset_cal) / k1) / dac;
        $display("%s: window %0d at %.1f mV, count %0d, expected %.1f", run_name, window, shunt * 1e3,
                 count_value(), expected);
        check($sformatf("count at %.1f mV", shunt * 1e3), near(count_value(), expected, COUNT_TOLERANCE),
              $sformatf("count %0d, expected %.1f within %.0f", count_value(), expected, COUNT_TOLERANCE));
    endtask

    // Run the model with its given offsets
    task automatic model_run();
        start("at power-up");

        // Reset in the middle of calibration
        wait_edge(CAL_FIRST + 5000);
        interrupt("in calibration");
        start("after the calibration reset");

        // Windows at 0 and at half of full scale of both signs
        // Each input change is followed by one window that is not compared,
        // which holds the loop's settling.
        check_offset_word();
        check_window(0, 0.0);
        set_input(FULL_SCALE / 2.0);
        check_window(2, FULL_SCALE / 2.0);
        set_input(-FULL_SCALE / 2.0);
        check_window(4, -FULL_SCALE / 2.0);

        // Reset in the middle of a window
        set_input(0.0);
        wait_edge(window_last_edge(5) - 8000);
        interrupt("in a window");
        start("after the window reset");
        check_offset_word();
        check_window(0, 0.0);

        check("first integrator within its bound", x1_peak <= X1_BOUND_DAC * dac,
              $sformatf("peak |x1| %.4f V against %.4f V", x1_peak, X1_BOUND_DAC * dac));
        $display("%s: peak |x1| %.2f dac", run_name, x1_peak / dac);
    endtask

    // Drive DOUT directly to both ends of the count's range
    task automatic range_run();
        direct = 1'b1;

        direct_bit = 1'b0;
        start("with DOUT low in calibration");
        wait_edge(CAL_LAST);
        check("offset word at its lower end", offset_value() == -16384,
              $sformatf("offset_word %0d", offset_value()));
        direct_bit = 1'b1;
        wait_edge(window_last_edge(0));
        $display("%s: offset_word %0d, count %0d", run_name, offset_value(), count_value());
        check("count at its upper end", count_value() == 32768, $sformatf("count %0d", count_value()));

        interrupt("between the ends");
        direct_bit = 1'b1;
        start("with DOUT high in calibration");
        wait_edge(CAL_LAST);
        check("offset word at its upper end", offset_value() == 16384,
              $sformatf("offset_word %0d", offset_value()));
        direct_bit = 1'b0;
        wait_edge(window_last_edge(0));
        $display("%s: offset_word %0d, count %0d", run_name, offset_value(), count_value());
        check("count at its lower end", count_value() == -32768, $sformatf("count %0d", count_value()));
    endtask

    initial begin
        if (!$value$plusargs("run=%s", run_name)) $fatal(1, "logic_bench: +run is missing");
        if (!$value$plusargs("dac=%f", dac)) $fatal(1, "logic_bench: +dac is missing");
        if (!$value$plusargs("k1=%f", k1)) $fatal(1, "logic_bench: +k1 is missing");
        if (!$value$plusargs("offset_normal=%f", offset_normal)) $fatal(1, "logic_bench: +offset_normal is missing");
        if (!$value$plusargs("offset_cal=%f", offset_cal)) $fatal(1, "logic_bench: +offset_cal is missing");
        $display("%s: offsets %.3f mV normal, %.3f mV in calibration", run_name, offset_normal * 1e3,
                 offset_cal * 1e3);

        if (run_name == "range")
            range_run();
        else
            model_run();
        check_strobes();

        $display("%s: %0d checks, %0d failed", run_name, checks, failures);
        $finish;
    end

endmodule
