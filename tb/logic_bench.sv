// ------------------------------------------------------------------
// logic_bench.sv  self-checking controller testbench around the loop
// ------------------------------------------------------------------
`timescale 1ps / 1fs

module logic_bench;

    // ---------------------------------------------------------------- timing
    localparam real REF_PERIOD   = 4000.0;     // ps, 250 MHz
    localparam real RESET_PS     = 20000.0;
    localparam int  WINDOW       = 32;
    localparam int  LOR_PERIODS  = 8;          // lost reference within 8 reference periods
    localparam int  HANDOVER_MIN = 10;         // the switch clears a stopped side within 8 cycles

    // ---------------------------------------------------------------- nets
    logic       ref_clk = 1'b0;
    logic       fb_clk;
    logic       loop_fb;
    logic       ideal_fb = 1'b0;
    logic       use_ideal = 1'b0;
    logic       rst_n = 1'b1;
    logic       reg_write = 1'b0;
    logic [3:0] reg_address = '0;
    logic [7:0] reg_write_data = '0;
    logic [7:0] reg_read_data;
    logic [2:0] band;
    logic [3:0] icp;
    logic [1:0] div_sel;
    logic       force_vmid;
    logic       park;
    logic       sel;
    logic       lock;
    logic       lol;
    logic       lor;
    logic       cal_done;
    logic       cal_fail;
    logic       hold_pump = 1'b0;
    logic       vco_clk;

    assign fb_clk = use_ideal ? ideal_fb : loop_fb;

    junrail_ctrl dut (
        .ref_clk(ref_clk), .fb_clk(fb_clk), .rst_n(rst_n),
        .reg_write(reg_write), .reg_address(reg_address), .reg_write_data(reg_write_data),
        .reg_read_data(reg_read_data),
        .band(band), .icp(icp), .div_sel(div_sel), .force_vmid(force_vmid), .park(park), .sel(sel),
        .lock(lock), .lol(lol), .lor(lor), .cal_done(cal_done), .cal_fail(cal_fail)
    );

    analog_loop loop (
        .ref_clk(ref_clk), .band(band), .icp(icp), .div_sel(div_sel),
        .force_vmid(force_vmid), .park(park | hold_pump), .vco_clk(vco_clk), .fb_clk(loop_fb)
    );

    // ---------------------------------------------------------------- reference
    real    ref_scale = 1.0;           // period multiplier
    bit     ref_running = 1'b1;
    realtime last_ref_edge = 0.0;
    integer seed = 1;

    initial begin : reference
        forever begin
            if (ref_running) begin
                ref_clk = 1'b1;
                last_ref_edge = $realtime;
                #(REF_PERIOD * ref_scale / 2.0);
                ref_clk = 1'b0;
                #(REF_PERIOD * ref_scale / 2.0);
            end else begin
                #(REF_PERIOD / 8.0);
            end
        end
    end

    // ideal feedback, the reference delayed, with Gaussian jitter
    real fb_offset = 0.0;              // ps, positive is late
    real fb_jitter = 0.0;              // ps rms
    always @(posedge ref_clk) begin
        real delay;
        delay = fb_offset + fb_jitter * $dist_normal(seed, 0, 1000) / 1000.0 + REF_PERIOD;
        ideal_fb <= #(delay) 1'b1;
        ideal_fb <= #(delay + REF_PERIOD / 2.0) 1'b0;
    end

    int lock_windows = 3;

    // ---------------------------------------------------------------- checks
    integer failures = 0;
    integer reset_unknown = 0;
    string  case_name = "none";

    task automatic check(input bit condition, input string message);
        if (!condition) begin
            failures++;
            $display("FAIL %s at %0.3f ns: %s", case_name, $realtime / 1000.0, message);
        end
    endtask

    task automatic count_unknown(input string when);
        logic [30:0] outputs;
        outputs = {band, icp, div_sel, force_vmid, park, sel, lock, lol, lor, cal_done, cal_fail, reg_read_data, 3'b000};
        for (int index = 0; index < 31; index++)
            if (outputs[index] === 1'bx || outputs[index] === 1'bz) begin
                reset_unknown++;
                $display("FAIL %s: output bit %0d unknown %s reset", case_name, index, when);
            end
    endtask

    // R7: band, force and div_sel hold while clk_out may still carry the PLL clock
    realtime sel_fall = -1.0e12;
    bit      watch_handover = 1'b0;
    always @(negedge sel) sel_fall = $realtime;
    always @(band or force_vmid or div_sel) begin
        if (watch_handover && rst_n) begin
            check(!sel, "band, force or div_sel moved while the PLL clock was selected");
            check($realtime - sel_fall >= HANDOVER_MIN * REF_PERIOD,
                  $sformatf("band, force or div_sel moved %0.1f reference cycles after sel fell",
                            ($realtime - sel_fall) / REF_PERIOD));
        end
    end

    // lor never while watched
    bit lor_forbidden = 1'b0;
    always @(posedge lor) if (lor_forbidden) check(1'b0, "lor asserted with the reference running");

    // ---------------------------------------------------------------- register port
    task automatic write_register(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_address    = address;
        reg_write_data = data;
        reg_write      = 1'b1;
        @(negedge ref_clk);
        reg_write      = 1'b0;
    endtask

    task automatic read_register(input logic [3:0] address, output logic [7:0] data);
        @(negedge ref_clk);
        reg_address = address;
        #1;
        data = reg_read_data;
    endtask

    // ---------------------------------------------------------------- sequences
    realtime release_time;

    task automatic reset_pulse(input real length);
        rst_n = 1'b0;
        #(length / 2.0);
        count_unknown("during");
        check(force_vmid === 1'b1 && park === 1'b1 && sel === 1'b0 && lock === 1'b0,
              "reset leaves force, park, sel or lock at the wrong level");
        #(length / 2.0);
        rst_n = 1'b1;
        release_time = $realtime;
        repeat (3) @(posedge ref_clk);
        #1;
        count_unknown("after");
    endtask

    task automatic wait_lock(input real limit_ns, output bit locked, output real lock_ns);
        realtime start;
        start = $realtime;
        locked = 1'b0;
        fork : waiting
            begin @(posedge lock); locked = 1'b1; end
            begin @(posedge cal_fail); end
            begin #(limit_ns * 1000.0); end
        join_any
        disable waiting;
        lock_ns = ($realtime - release_time) / 1000.0;
        #1;
    endtask

    // The loop starts with C1 and nbias at 0 V once the reset has set
    // the controller's outputs.
    task automatic start_loop(input string table_file, input real voltage);
        rst_n = 1'b0;
        #1;
        loop.load(table_file);
        loop.init(voltage, voltage, 100.0e-12);
    endtask

    task automatic cold_start(input string table_file, input int n, output bit locked, output real lock_ns);
        start_loop(table_file, 0.0);
        ref_running = 1'b1;
        ref_scale   = 1.0;
        @(posedge ref_clk);
        reset_pulse(RESET_PS);
        if (n != 16) begin
            // div_sel before the sequence has left its start wait
            write_register(4'h1, 8'(divider_code(n)));
        end
        if (lock_windows != 3)
            write_register(4'h4, 8'(lock_windows));
        wait_lock(6000.0, locked, lock_ns);
    endtask

    function automatic int divider_code(input int n);
        return (n - 12) / 2;
    endfunction

    // fb edges over some windows, read half a period from the edges
    task automatic check_count(input int windows, input int n);
        integer first;
        integer last;
        @(negedge ref_clk);
        first = loop.fb_edges;
        repeat (windows * WINDOW) @(negedge ref_clk);
        last = loop.fb_edges;
        check(last - first == windows * WINDOW,
              $sformatf("%0d feedback edges in %0d reference cycles at N = %0d", last - first, windows * WINDOW, n));
    endtask

    // ---------------------------------------------------------------- cases
    task automatic case_cold(input string table_file, input int n);
        bit  locked;
        real lock_ns;
        lor_forbidden = 1'b1;
        cold_start(table_file, n, locked, lock_ns);
        check(locked, "no lock after a cold start");
        check(!cal_fail, "cal_fail after a cold start");
        $display("lock_time_ns = %0.2f", lock_ns);
        $display("band = %0d", band);
        if (locked) begin
            check_count(16, n);
            check(lock && !lol, "lock lost after the first lock");
        end
        lor_forbidden = 1'b0;
    endtask

    // R4, S4: the reference stops in lock, and returns
    task automatic case_reference_stop(input string table_file, input int n);
        bit         locked;
        real        lock_ns;
        realtime    stop_time;
        realtime    lor_time;
        logic [2:0] band_held;
        logic [7:0] status;
        real        c1_before;
        cold_start(table_file, n, locked, lock_ns);
        check(locked, "no lock before the reference stops");
        $display("lock_time_ns = %0.2f", lock_ns);
        $display("band = %0d", band);
        repeat (64) @(posedge ref_clk);
        band_held = band;
        c1_before = loop.vc1;

        @(posedge ref_clk);
        #(REF_PERIOD / 4.0);
        ref_running = 1'b0;
        stop_time = last_ref_edge;
        fork : lost
            begin @(posedge lor); end
            begin #(4 * LOR_PERIODS * REF_PERIOD); end
        join_any
        disable lost;
        lor_time = $realtime;
        $display("lor_periods = %0.3f", lor ? (lor_time - stop_time) / REF_PERIOD : 1.0e3);
        check(lor, "no lor after the reference stopped");
        check(lor && (lor_time - stop_time) <= LOR_PERIODS * REF_PERIOD,
              $sformatf("lor %0.2f reference periods after the last edge", (lor_time - stop_time) / REF_PERIOD));
        #1;
        check(!lock, "lock still asserted with lor");
        check(park, "pump not parked with lor");
        #(200.0 * 1000.0);
        check(band == band_held, "band moved while the reference was away");
        check(lor && !lock && park, "lor, lock or park moved while the reference was away");
        $display("c1_droop_mv = %0.3f", (c1_before - loop.vc1) * 1000.0);

        // the reference returns, not in phase
        #(REF_PERIOD * 0.37);
        ref_running = 1'b1;
        repeat (4) @(posedge ref_clk);
        read_register(4'h5, status);
        check(status[2], "status shows no lor after the reference returned");
        fork : relock
            begin @(posedge lock); end
            begin #(3000.0 * 1000.0); end
        join_any
        disable relock;
        check(lock, "no lock after the reference returned");
        check(band == band_held, "band changed on the way back to lock");
        check(sel, "clk_out left the PLL clock after the reference returned");
        check(!lor, "lor output still set after relock");
    endtask

    // S3, and a calibration that cannot succeed
    task automatic case_unreachable(input string table_file, input int n);
        bit  locked;
        real lock_ns;
        cold_start(table_file, n, locked, lock_ns);
        check(!locked, "lock on an unreachable target");
        check(cal_fail && cal_done, "no cal_fail for an unreachable target");
        check(park, "pump not parked after cal_fail");
        check(!sel, "clk_out left the reference after cal_fail");
        $display("band = %0d", band);
    endtask

    task automatic case_reachable(input string table_file, input int n, input int end_band);
        bit  locked;
        real lock_ns;
        cold_start(table_file, n, locked, lock_ns);
        check(locked, "no lock on a target reachable away from vmid in an end band");
        check(!cal_fail, "cal_fail on a reachable target");
        check(band == 3'(end_band), $sformatf("locked in band %0d, not the end band %0d", band, end_band));
        if (locked)
            check_count(8, n);
    endtask

    // S1: closing 14 % fast must not look like a lost reference
    task automatic case_fast(input string table_file, input int n);
        bit  locked;
        real lock_ns;
        lor_forbidden = 1'b1;
        cold_start(table_file, n, locked, lock_ns);
        check(locked, "no lock after closing with the oscillator fast");
        lor_forbidden = 1'b0;
    endtask

    // S5: a steady error below one count in 32
    task automatic case_slow_error(input string table_file, input int n);
        bit      locked;
        real     lock_ns;
        realtime start;
        cold_start(table_file, n, locked, lock_ns);
        check(locked, "no lock before the slow error");
        repeat (64) @(posedge ref_clk);
        hold_pump = 1'b1;
        ref_scale = 1.0 / 1.005;
        start = $realtime;
        fork : slipping
            begin @(posedge lol); end
            begin #(40 * WINDOW * REF_PERIOD); end
        join_any
        disable slipping;
        #1;
        check(lol, "no lol for a steady error of a sixth of a count a window");
        check(!lock, "lock still asserted with lol");
        $display("lol_windows = %0.1f", ($realtime - start) / (WINDOW * REF_PERIOD * ref_scale));
        hold_pump = 1'b0;
        ref_scale = 1.0;
    endtask

    // R6: feedback edges about the reference edges, band held, loop open
    task automatic case_offsets(input string table_file);
        int  lock_cfg;
        real offset;
        start_loop(table_file, 0.35);
        use_ideal = 1'b1;
        fb_jitter = 2.0;
        for (int step = 0; step <= 112; step++) begin
            if (step <= 100) begin
                offset   = -100.0 + 2.0 * step;
                lock_cfg = 3;
            end else begin
                offset   = (step % 2) ? -1.0 : 1.0;
                lock_cfg = 2 + (step - 101) / 2;
            end
            fb_offset = offset;
            ref_running = 1'b1;
            @(posedge ref_clk);
            reset_pulse(RESET_PS);
            write_register(4'h4, 8'(lock_cfg));
            write_register(4'h0, 8'h09);        // enable, band_manual
            @(negedge force_vmid);
            fork : windows_to_lock
                begin @(posedge lock); end
                begin repeat (WINDOW * (lock_cfg + 1) + 2) @(posedge ref_clk); end
            join_any
            disable windows_to_lock;
            check(lock, $sformatf("no lock within %0d windows at offset %0.0f ps, lock_cfg %0d",
                                  lock_cfg + 1, offset, lock_cfg));
        end
        use_ideal = 1'b0;
        fb_jitter = 0.0;
    endtask

    // R7: a div_sel write while the PLL clock is selected
    task automatic case_restart(input string table_file);
        bit  locked;
        real lock_ns;
        cold_start(table_file, 16, locked, lock_ns);
        check(locked && sel, "no lock with the PLL clock selected before the restart");
        repeat (64) @(posedge ref_clk);
        watch_handover = 1'b1;
        write_register(4'h1, 8'(divider_code(12)));
        release_time = $realtime;
        wait_lock(6000.0, locked, lock_ns);
        watch_handover = 1'b0;
        check(locked, "no lock at N = 12 after the restart");
        check(div_sel == 2'(divider_code(12)), "div_sel not applied after the restart");
        if (locked)
            check_count(8, 12);
    endtask

    // reset in the middle of search
    task automatic case_reset_in_search(input string table_file);
        bit  locked;
        real lock_ns;
        start_loop(table_file, 0.0);
        @(posedge ref_clk);
        reset_pulse(RESET_PS);
        repeat (dut.START_CYCLES + 60) @(posedge ref_clk);
        check(force_vmid && band != 3'd4, "not in search when the second reset comes");
        reset_pulse(8000.0);
        check(band == 3'd4 && force_vmid && park && !sel && !lock && !cal_done,
              "outputs not at their reset values after a reset in search");
        wait_lock(6000.0, locked, lock_ns);
        check(locked, "no lock after a reset in the middle of search");
    endtask

    // ---------------------------------------------------------------- run
    string table_file;
    int    divide_n;
    int    end_band;

    initial begin
        if (!$value$plusargs("case=%s", case_name)) $fatal(1, "no +case given");
        if (!$value$plusargs("table=%s", table_file)) table_file = "";
        if (!$value$plusargs("n=%d", divide_n)) divide_n = 16;
        if (!$value$plusargs("band=%d", end_band)) end_band = 7;
        if (!$value$plusargs("lock_cfg=%d", lock_windows)) lock_windows = 3;
        void'($value$plusargs("seed=%d", seed));

        if      (case_name == "cold")           case_cold(table_file, divide_n);
        else if (case_name == "reference_stop") case_reference_stop(table_file, divide_n);
        else if (case_name == "unreachable")    case_unreachable(table_file, divide_n);
        else if (case_name == "reachable")      case_reachable(table_file, divide_n, end_band);
        else if (case_name == "fast")           case_fast(table_file, divide_n);
        else if (case_name == "slow_error")     case_slow_error(table_file, divide_n);
        else if (case_name == "offsets")        case_offsets(table_file);
        else if (case_name == "restart")        case_restart(table_file);
        else if (case_name == "reset_search")   case_reset_in_search(table_file);
        else $fatal(1, "unknown case %s", case_name);

        $display("failures = %0d", failures);
        $display("reset_unknown = %0d", reset_unknown);
        $finish;
    end

endmodule
