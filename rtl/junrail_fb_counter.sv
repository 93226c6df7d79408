// ------------------------------------------------------------------
// junrail_fb_counter.sv  Gray-coded count of feedback edges
// ------------------------------------------------------------------
module junrail_fb_counter (
    input  logic       fb_clk,
    input  logic       rst_n,
    output logic [6:0] gray
);

    logic [6:0] count;
    logic [6:0] next;

    assign next = count + 7'd1;

    // The Gray value is registered, so the reference domain never sees a
    // decode glitch and only one bit moves on each feedback edge.
    always_ff @(posedge fb_clk or negedge rst_n) begin
        if (!rst_n) begin
            count <= '0;
            gray  <= '0;
        end else begin
            count <= next;
            gray  <= next ^ (next >> 1);
        end
    end

endmodule
