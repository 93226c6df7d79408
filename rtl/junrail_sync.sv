// ------------------------------------------------------------------
// junrail_sync.sv  two-flop bit synchroniser
// ------------------------------------------------------------------
module junrail_sync (
    input  logic clk,
    input  logic rst_n,
    input  logic data,
    output logic sync
);

    logic stage;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage <= 1'b0;
            sync  <= 1'b0;
        end else begin
            stage <= data;
            sync  <= stage;
        end
    end

endmodule
