// ------------------------------------------------------------------
// junrail_lor_detect.sv  lost reference, seen from the feedback clock
// ------------------------------------------------------------------
module junrail_lor_detect #(
    parameter int QUIET_CYCLES = 3
) (
    input  logic ref_clk,
    input  logic ref_rst_n,
    input  logic fb_clk,
    input  logic fb_rst_n,
    input  logic closed,        // reference domain, loop closed
    input  logic clear,         // reference domain, held until lor falls
    output logic lor            // feedback domain flop, read without the reference
);

    logic [2:0] cycles;
    logic [2:0] cycles_next;
    logic [2:0] activity;
    logic [2:0] activity_sync;
    logic [2:0] activity_last;
    logic       closed_sync;
    logic       clear_sync;
    logic       quiet_edge;
    logic [1:0] quiet;

    // ---------------------------------------------------------------- reference activity
    // A 3-bit Gray count of reference cycles. A single toggle would alias
    // when fb_clk runs near half the reference, as it does with a target
    // out of reach, and read as quiet. The count advances on the falling
    // edge, half a period from the feedback edges in lock, because samples
    // that resolve early and late in turn at a coinciding edge can read
    // the same value for several cycles.
    assign cycles_next = cycles + 3'd1;

    always_ff @(negedge ref_clk or negedge ref_rst_n) begin
        if (!ref_rst_n) begin
            cycles   <= '0;
            activity <= '0;
        end else begin
            cycles   <= cycles_next;
            activity <= cycles_next ^ (cycles_next >> 1);
        end
    end

    // ---------------------------------------------------------------- feedback domain
    // Only one bit of the Gray count moves at a time, so each bit may
    // take its own synchroniser.
    for (genvar index = 0; index < 3; index++) begin : stages
        junrail_sync activity_stage (.clk(fb_clk), .rst_n(fb_rst_n), .data(activity[index]),
                                     .sync(activity_sync[index]));
    end
    junrail_sync closed_stage (.clk(fb_clk), .rst_n(fb_rst_n), .data(closed), .sync(closed_sync));
    junrail_sync clear_stage  (.clk(fb_clk), .rst_n(fb_rst_n), .data(clear),  .sync(clear_sync));

    assign quiet_edge = activity_sync == activity_last;

    // Armed only while the loop is closed, where fb_clk lies within a few
    // percent of the reference. During search it can run above twice the
    // reference, and a count resolved one cycle late would then leave
    // three quiet cycles.
    always_ff @(posedge fb_clk or negedge fb_rst_n) begin
        if (!fb_rst_n) begin
            activity_last <= '0;
            quiet         <= '0;
            lor           <= 1'b0;
        end else begin
            activity_last <= activity_sync;
            if (!quiet_edge || !closed_sync || clear_sync)
                quiet <= '0;
            else if (quiet != 2'(QUIET_CYCLES))
                quiet <= quiet + 2'd1;

            if (clear_sync)
                lor <= 1'b0;
            else if (closed_sync && quiet_edge && quiet == 2'(QUIET_CYCLES - 1))
                lor <= 1'b1;
        end
    end

endmodule
