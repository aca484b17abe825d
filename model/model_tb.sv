// Model run with the calibration logic
`timescale 1ns / 1ps
module model_tb;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic cal_logic, cal, dout;
    logic signed [15:0] offset_word;
    logic offset_valid, valid;
    logic signed [16:0] count;
    real  inp, inn, shunt, amplitude, frequency, level, low_side;
    real  time_s;
    int   clocks, step_clock, calibrate, bits_file, counts_file;
    string bits_name, counts_name;

    modulator_model modulator (.clk(clk), .cal(cal), .inp(inp), .inn(inn), .dout(dout));

    offset_cal logic_block (
        .clk(clk), .rst_n(rst_n), .dout(dout), .cal(cal_logic),
        .offset_word(offset_word), .offset_valid(offset_valid),
        .count(count), .valid(valid)
    );

    // CAL from the logic, or held low for an open-loop run
    assign cal = (calibrate != 0) ? cal_logic : 1'b0;

    // Read the run's settings
    initial begin
        if (!$value$plusargs("clocks=%d", clocks)) $fatal(1, "model_tb: +clocks is missing");
        if (!$value$plusargs("step_clock=%d", step_clock)) $fatal(1, "model_tb: +step_clock is missing");
        if (!$value$plusargs("calibrate=%d", calibrate)) $fatal(1, "model_tb: +calibrate is missing");
        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "model_tb: +amplitude is missing");
        if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "model_tb: +frequency is missing");
        if (!$value$plusargs("level=%f", level)) $fatal(1, "model_tb: +level is missing");
        if (!$value$plusargs("low_side=%f", low_side)) $fatal(1, "model_tb: +low_side is missing");
        if (!$value$plusargs("bits=%s", bits_name)) $fatal(1, "model_tb: +bits is missing");
        if (!$value$plusargs("counts=%s", counts_name)) $fatal(1, "model_tb: +counts is missing");
        bits_file = $fopen(bits_name, "w");
        counts_file = $fopen(counts_name, "w");
        if (bits_file == 0 || counts_file == 0) $fatal(1, "model_tb: cannot write %s or %s", bits_name, counts_name);
    end

    // Clock at 4 MHz, reset released after a falling edge so that no edge races it
    always #125 clk = ~clk;

    initial begin
        repeat (4) @(negedge clk);
        rst_n = 1'b1;
    end

    // Shunt voltage, INN on ground for the low-side connection or split around ground; the DC level
    // drops to zero at step_clock for the overload recovery
    always @(posedge clk) begin
        time_s = $realtime * 1.0e-9;
        shunt = ((modulator.clocks < step_clock) ? level : 0.0)
                + amplitude * $sin(2.0 * 3.14159265358979 * frequency * time_s);
        if (low_side != 0.0) begin
            inp = shunt;
            inn = 0.0;
        end else begin
            inp = shunt / 2.0;
            inn = -shunt / 2.0;
        end
    end

    // Record each bit and every window count, then stop
    always @(posedge clk) begin
        if (modulator.clocks > 0) $fwrite(bits_file, "%0d %0d\n", dout, cal);
        if (valid) $fwrite(counts_file, "count %0d\n", count);
        if (modulator.clocks >= clocks) begin
            $fwrite(counts_file, "offset_word %0d %0d\n", offset_word, offset_valid);
            $fclose(bits_file);
            $fclose(counts_file);
            $finish;
        end
    end

endmodule
