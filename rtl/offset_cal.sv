// Offset calibration from the bitstream

// offset_word and count are two's complement. Their ports are declared
// without signed because OpenSTA does not read signed port declarations in
// the netlist that Yosys writes.
module offset_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dout,
    output logic        cal,
    output logic [15:0] offset_word,
    output logic        offset_valid,
    output logic [16:0] count,
    output logic        valid
);

    logic [1:0]         reset_sync;
    logic               reset_n;
    logic               measuring;
    logic [13:0]        ticks;
    logic signed [15:0] sum;
    logic signed [15:0] total;

    // Synchronise the reset release
    // rst_n clears every register at once, and its release reaches them two
    // clocks later through these flops, so rst_n may be released at any time.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    assign total = dout ? sum + 16'sd1 : sum - 16'sd1;

    // Sequence calibration and windows
    // The phase is held in cal, offset_valid and measuring. With cal and
    // offset_valid both low, the block has just left reset.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            cal          <= 1'b0;
            offset_valid <= 1'b0;
            measuring    <= 1'b0;
            ticks        <= '0;
            sum          <= '0;
            offset_word  <= '0;
            count        <= '0;
            valid        <= 1'b0;
        end else begin
            valid <= 1'b0;

            if (!cal && !offset_valid) begin
                cal <= 1'b1;
            end else if (!measuring) begin
                if (ticks[7:0] == 8'hff) begin
                    ticks     <= '0;
                    measuring <= 1'b1;
                end else begin
                    ticks <= ticks + 14'd1;
                end
            end else begin
                ticks <= ticks + 14'd1;
                sum   <= total;

                if (&ticks) begin
                    sum <= '0;
                    if (cal) begin
                        offset_word  <= total;
                        offset_valid <= 1'b1;
                        cal          <= 1'b0;
                        measuring    <= 1'b0;
                    end else begin
                        count <= total - $signed(offset_word);
                        valid <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
