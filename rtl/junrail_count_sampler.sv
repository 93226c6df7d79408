// ------------------------------------------------------------------
// junrail_count_sampler.sv  feedback count into the reference domain
// ------------------------------------------------------------------
module junrail_count_sampler (
    input  logic       ref_clk,
    input  logic       rst_n,
    input  logic [6:0] gray,
    output logic [6:0] count
);

    logic [6:0] sample;
    logic [6:0] stage;
    logic [6:0] binary;

    // Sampled on the falling reference edge, which lies half a reference
    // period from every feedback edge in lock. A rising-edge sample would
    // meet the Gray change of the coinciding feedback edge and read the
    // window as 31, 32 or 33 at random.
    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) sample <= '0;
        else        sample <= gray;
    end

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) stage <= '0;
        else        stage <= sample;
    end

    // Gray to binary
    always_comb
        for (int bit_index = 0; bit_index < 7; bit_index++)
            binary[bit_index] = ^(stage >> bit_index);

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) count <= '0;
        else        count <= binary;
    end

endmodule
