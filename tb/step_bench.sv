// ------------------------------------------------------------------
// step_bench.sv  reference phase step on the analog loop model
// ------------------------------------------------------------------
`timescale 1ps/1fs

module step_bench;

    localparam int EDGES = 100000;

    logic       ref_clk    = 1'b0;
    logic [2:0] band       = 3'd4;
    logic [3:0] icp        = 4'd14;
    logic [1:0] div_sel    = 2'd2;
    logic       force_vmid = 1'b0;
    logic       park       = 1'b0;
    logic       vco_clk, fb_clk;

    analog_loop loop (
        .ref_clk    (ref_clk),
        .band       (band),
        .icp        (icp),
        .div_sel    (div_sel),
        .force_vmid (force_vmid),
        .park       (park),
        .vco_clk    (vco_clk),
        .fb_clk     (fb_clk)
    );

    real    ref_time [0:EDGES-1];
    real    fb_time  [0:EDGES-1];
    integer fb_count = 0;

    always @(posedge fb_clk)
        if (fb_count < EDGES) begin
            fb_time[fb_count] = $realtime;
            fb_count++;
        end

    initial begin
        string  table_path, out_path;
        real    step, period, first, nbias, edge_time;
        integer cycles, settle, value, total, k, fd;

        // ------------------------------------------------------------------
        // Settings
        // ------------------------------------------------------------------
        if (!$value$plusargs("table=%s", table_path))
            $fatal(1, "step_bench: +table=FILE is required");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "step_bench: +out=FILE is required");
        if (!$value$plusargs("step=%f", step))     step   = 0.0;
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 200;
        if (!$value$plusargs("settle=%d", settle)) settle = 4;
        if (!$value$plusargs("period=%f", period)) period = 4e-9;
        if ($value$plusargs("band=%d", value))     band    = value;
        if ($value$plusargs("code=%d", value))     icp     = value;
        if ($value$plusargs("div=%d", value))      div_sel = value;
        total = settle + cycles;
        if (total + 2 > EDGES)
            $fatal(1, "step_bench: at most %0d cycles", EDGES - 2);

        // Seconds to picoseconds, the time unit of both modules
        step   = step * 1e12;
        period = period * 1e12;
        first  = period;

        // ------------------------------------------------------------------
        // Lock at the table's vmid
        // ------------------------------------------------------------------
        // Wait 1 ps so the port values reach the model before init reads them.
        #1;
        loop.load(table_path);
        if (!$value$plusargs("nbias=%f", nbias)) nbias = loop.vmid;
        loop.init(nbias, nbias, (first - $realtime) * 1e-12);

        // ------------------------------------------------------------------
        // Reference, stepped after the settling cycles
        // ------------------------------------------------------------------
        for (k = 0; k < total + 2; k++) begin
            edge_time = first + k * period - ((k >= settle) ? step : 0.0);
            #(edge_time - $realtime);
            ref_clk     = 1'b1;
            ref_time[k] = $realtime;
            #(period / 2);
            ref_clk = 1'b0;
        end
        #(period);

        // ------------------------------------------------------------------
        // Feedback minus reference, one line a cycle
        // ------------------------------------------------------------------
        if (fb_count < total)
            $fatal(1, "step_bench: %0d feedback edges for %0d reference cycles", fb_count, total);
        fd = $fopen(out_path, "w");
        if (fd == 0)
            $fatal(1, "step_bench: cannot write %s", out_path);
        for (k = settle; k < total; k++)
            $fdisplay(fd, "%0d %.9e", k - settle, (fb_time[k] - ref_time[k]) * 1e-12);
        $fclose(fd);
        $finish;
    end

endmodule
