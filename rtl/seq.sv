// Reset sequencer

module seq (
    input  logic clk,
    input  logic rst_n,
    output logic run,
    output logic ready
);

    logic       sync;
    logic [4:0] count;

    // Synchronise the reset release
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sync <= 1'b0;
            run  <= 1'b0;
        end else begin
            sync <= 1'b1;
            run  <= sync;
        end
    end

    // Count 32 cycles after run, then hold
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            ready <= 1'b0;
        end else if (run && !ready) begin
            count <= count + 5'd1;
            ready <= &count;
        end
    end

endmodule
