// ------------------------------------------------------------------
// analog_loop.sv  real-number model of the PLL analog loop
// ------------------------------------------------------------------
`timescale 1ps/1fs

module analog_loop (
    input  logic       ref_clk,
    input  logic [2:0] band,
    input  logic [3:0] icp,
    input  logic [1:0] div_sel,
    input  logic       force_vmid,
    input  logic       park,
    output logic       vco_clk,
    output logic       fb_clk
);

    localparam int  BANDS     = 8;
    localparam int  CODES     = 16;
    localparam int  POINTS    = 64;
    localparam int  MAX_STEPS = 64;
    localparam real HALF_FS   = 0.5e-15;

    localparam int  HORIZON   = 0;
    localparam int  EDGE      = 1;
    localparam int  RESET     = 2;

    // ------------------------------------------------------------------
    // Table
    // ------------------------------------------------------------------
    real    vmid, r1, c1, c2, t_on, fast, tau, f_stall;
    real    up_current   [0:CODES-1];
    real    down_current [0:CODES-1];
    bit     code_listed  [0:CODES-1];
    real    point_nbias  [0:BANDS*POINTS-1];
    real    point_freq   [0:BANDS*POINTS-1];
    real    point_slope  [0:BANDS*POINTS-1];
    integer point_count  [0:BANDS-1];
    integer segment      [0:BANDS-1];
    string  table_path;
    bit     loaded = 0;

    // filter constants
    real tau_filter, offset_gain, total_inverse, slow;

    // ------------------------------------------------------------------
    // Visible state
    // ------------------------------------------------------------------
    real    nbias, vc1, veff, frequency;
    logic   up = 1'b0;
    logic   dn = 1'b0;
    integer fb_edges = 0;

    initial begin
        vco_clk = 1'b0;
        fb_clk  = 1'b0;
    end

    // ------------------------------------------------------------------
    // Solver state
    // ------------------------------------------------------------------
    bit     running = 0;
    integer band_used, code_used, divide;
    bit     forced, parked, code_known;
    real    pump, pump_offset;
    integer count;
    bit     reset_pending;
    real    reset_time;

    // committed state at t_state (s)
    real t_state, s_zero, s_nbias, s_x, s_veff, s_freq, s_phase;

    // working state
    real w_t, w_zero, w_nbias, w_x, w_veff, w_freq, w_phase;

    // plan
    integer plan_kind, plan_id = 0;
    real    plan_time;
    real    p_zero, p_nbias, p_x, p_veff, p_freq, p_phase;
    event   replan;

    // step cache
    real cache_h = -1.0;
    real decay_filter, decay_replica, tau_per_step;

    // segment in use, from intercept + slope * veff
    real segment_low = 1.0;
    real segment_high = 0.0;
    real segment_intercept, segment_slope;

    // ------------------------------------------------------------------
    // Table loader
    // ------------------------------------------------------------------
    task load(input string path);
        integer fd, line_number, items, number, base, index, band_line [0:BANDS-1];
        string  text, keyword, extra;
        real    value, first, second;
        bit     seen [0:7];
        string  names [0:7];

        names = '{"vmid", "r1", "c1", "c2", "t_on", "fast", "tau", "f_stall"};
        for (index = 0; index < 8; index++) seen[index] = 0;
        for (index = 0; index < CODES; index++) code_listed[index] = 0;
        for (index = 0; index < BANDS; index++) begin
            point_count[index] = 0;
            segment[index]     = 0;
        end

        table_path = path;
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "analog_loop: cannot open table %s", path);

        line_number = 0;
        while ($fgets(text, fd)) begin
            line_number++;
            items = $sscanf(text, "%s", keyword);
            if (items < 1 || keyword.substr(0, 0) == "#")
                continue;

            // scalar keywords
            number = -1;
            for (index = 0; index < 8; index++)
                if (keyword == names[index]) number = index;
            if (number >= 0) begin
                items = $sscanf(text, "%s %f %s", keyword, value, extra);
                if (items != 2)
                    $fatal(1, "analog_loop: %s line %0d: cannot parse '%s'", path, line_number, keyword);
                seen[number] = 1;
                case (number)
                    0: vmid    = value;
                    1: r1      = value;
                    2: c1      = value;
                    3: c2      = value;
                    4: t_on    = value;
                    5: fast    = value;
                    6: tau     = value;
                    7: f_stall = value;
                endcase
            end

            // pump currents
            else if (keyword == "icp") begin
                items = $sscanf(text, "%s %d %f %f %s", keyword, number, first, second, extra);
                if (items != 4)
                    $fatal(1, "analog_loop: %s line %0d: cannot parse icp", path, line_number);
                if (number < 0 || number >= CODES)
                    $fatal(1, "analog_loop: %s line %0d: pump code %0d out of range", path, line_number, number);
                up_current[number]   = first;
                down_current[number] = second;
                code_listed[number]  = 1;
            end

            // band points
            else if (keyword == "point") begin
                items = $sscanf(text, "%s %d %f %f %s", keyword, number, first, second, extra);
                if (items != 4)
                    $fatal(1, "analog_loop: %s line %0d: cannot parse point", path, line_number);
                if (number < 0 || number >= BANDS)
                    $fatal(1, "analog_loop: %s line %0d: band %0d out of range", path, line_number, number);
                base = number * POINTS;
                if (point_count[number] >= POINTS)
                    $fatal(1, "analog_loop: %s line %0d: band %0d has more than %0d points", path, line_number, number, POINTS);
                if (point_count[number] > 0 && first <= point_nbias[base + point_count[number] - 1])
                    $fatal(1, "analog_loop: %s line %0d: band %0d points not in rising nbias order", path, line_number, number);
                if (point_count[number] == 0)
                    band_line[number] = line_number;
                point_nbias[base + point_count[number]] = first;
                point_freq[base + point_count[number]]  = second;
                point_count[number]++;
            end

            else
                $fatal(1, "analog_loop: %s line %0d: unknown keyword '%s'", path, line_number, keyword);
        end
        $fclose(fd);

        // completeness
        for (index = 0; index < 8; index++)
            if (!seen[index])
                $fatal(1, "analog_loop: %s line %0d: keyword '%s' missing", path, line_number, names[index]);
        for (index = 0; index < BANDS; index++)
            if (point_count[index] == 1)
                $fatal(1, "analog_loop: %s line %0d: band %0d has fewer than two points", path, band_line[index], index);
        if (r1 <= 0 || c1 <= 0 || c2 <= 0 || tau <= 0 || t_on < 0 || fast < 0 || fast > 1)
            $fatal(1, "analog_loop: %s: r1, c1, c2 and tau must be positive, t_on not negative, fast within 0 to 1", path);

        // segment slopes
        for (number = 0; number < BANDS; number++) begin
            base = number * POINTS;
            for (index = 0; index + 1 < point_count[number]; index++)
                point_slope[base + index] = (point_freq[base + index + 1] - point_freq[base + index])
                                          / (point_nbias[base + index + 1] - point_nbias[base + index]);
        end

        tau_filter    = r1 * c1 * c2 / (c1 + c2);
        offset_gain   = r1 * c1 / (c1 + c2);
        total_inverse = 1.0 / (c1 + c2);
        slow          = 1.0 - fast;
        cache_h       = -1.0;
        segment_low   = 1.0;
        segment_high  = 0.0;
        loaded        = 1;
    endtask

    // ------------------------------------------------------------------
    // Oscillator frequency
    // ------------------------------------------------------------------
    // Move to the segment that holds the control voltage
    function void find_segment(input real control);
        integer base, last, index;

        base  = band_used * POINTS;
        last  = point_count[band_used] - 2;
        index = segment[band_used];
        while (index > 0 && control < point_nbias[base + index])
            index--;
        while (index < last && control > point_nbias[base + index + 1])
            index++;
        segment[band_used] = index;

        segment_slope     = point_slope[base + index];
        segment_intercept = point_freq[base + index] - point_nbias[base + index] * segment_slope;
        segment_low       = (index == 0)    ? -1.0e30 : point_nbias[base + index];
        segment_high      = (index == last) ?  1.0e30 : point_nbias[base + index + 1];
    endfunction

    function real frequency_at(input real control);
        real value;

        if (control < segment_low || control > segment_high)
            find_segment(control);
        value = segment_intercept + control * segment_slope;
        return (value < f_stall) ? 0.0 : value;
    endfunction

    // ------------------------------------------------------------------
    // Inputs and pump
    // ------------------------------------------------------------------
    task take_inputs();
        if ($isunknown(band))
            $fatal(1, "analog_loop: band is unknown at %0t", $realtime);
        if ($isunknown(div_sel))
            $fatal(1, "analog_loop: div_sel is unknown at %0t", $realtime);
        if ($isunknown(force_vmid) || $isunknown(park))
            $fatal(1, "analog_loop: force_vmid or park is unknown at %0t", $realtime);

        band_used    = band;
        segment_low  = 1.0;
        segment_high = 0.0;
        if (point_count[band_used] < 2)
            $fatal(1, "analog_loop: band %0d has no points in %s", band_used, table_path);
        divide     = 12 + 2 * div_sel;
        code_known = !$isunknown(icp);
        code_used  = code_known ? icp : 0;
        parked     = park;

        // Forcing pins nbias and C1 to vmid at once, and x keeps following.
        forced = force_vmid;
        if (forced) begin
            s_nbias = vmid;
            s_zero  = vmid;
        end
    endtask

    task set_pump();
        if (forced || parked || !(up || dn))
            pump = 0.0;
        else begin
            if (!code_known || !code_listed[code_used])
                $fatal(1, "analog_loop: pump code %0d is not in %s", code_used, table_path);
            pump = (up ? up_current[code_used] : 0.0) - (dn ? down_current[code_used] : 0.0);
        end
        pump_offset = pump * offset_gain;
    endtask

    task refresh();
        s_veff = fast * s_nbias + slow * s_x;
        s_freq = frequency_at(s_veff);
    endtask

    task publish();
        nbias     = s_nbias;
        vc1       = s_zero;
        veff      = s_veff;
        frequency = s_freq;
    endtask

    // ------------------------------------------------------------------
    // Exact step of the working state
    // ------------------------------------------------------------------
    // A negative h runs the same solution backwards.
    task advance(input real h);
        real start, spread, lag, last_freq;

        if (h == 0.0)
            return;
        if (h != cache_h) begin
            cache_h       = h;
            decay_filter  = $exp(-h / tau_filter);
            decay_replica = $exp(-h / tau);
            tau_per_step  = tau / h;
        end

        // filter
        start = w_nbias;
        if (forced) begin
            // the precharge switch across R1 holds C1 at vmid as well
            w_zero  = vmid;
            w_nbias = vmid;
        end else begin
            spread  = start - w_zero;
            w_nbias = pump_offset + (spread - pump_offset) * decay_filter;
            w_zero  = w_zero + (pump * h - c2 * (w_nbias - spread)) * total_inverse;
            w_nbias = w_zero + w_nbias;

            // The pump cannot take nbias past either rail, so C1 stops
            // there too. Only a target that no band reaches winds up here.
            if (w_nbias > 2.0 * vmid || w_nbias < 0.0) begin
                w_nbias = (w_nbias < 0.0) ? 0.0 : 2.0 * vmid;
                if ((w_zero - w_nbias) * (w_nbias - vmid) > 0.0)
                    w_zero = w_nbias;
            end
        end

        // Nbias is taken as linear across the step. That is exact for the
        // ramp and leaves an error of order (h / tau)^3 of the swing from the bend.
        lag = (w_nbias - start) * tau_per_step;
        w_x = w_nbias - lag + (w_x - start + lag) * decay_replica;

        // phase
        last_freq = w_freq;
        w_veff    = fast * w_nbias + slow * w_x;
        if (w_veff < segment_low || w_veff > segment_high)
            find_segment(w_veff);
        w_freq    = segment_intercept + w_veff * segment_slope;
        if (w_freq < f_stall)
            w_freq = 0.0;
        w_phase   = w_phase + 0.5 * (last_freq + w_freq) * h;
        w_t       = w_t + h;
    endtask

    task take_committed();
        w_t     = t_state;
        w_zero  = s_zero;
        w_nbias = s_nbias;
        w_x     = s_x;
        w_veff  = s_veff;
        w_freq  = s_freq;
        w_phase = s_phase;
    endtask

    task commit_working();
        t_state = w_t;
        s_zero  = w_zero;
        s_nbias = w_nbias;
        s_x     = w_x;
        s_veff  = w_veff;
        s_freq  = w_freq;
        s_phase = w_phase;
    endtask

    function real step_limit(input real freq);
        return 0.95 / (20.0 * ((freq > f_stall) ? freq : f_stall));
    endfunction

    // Run the working state to t_stop under the present drive, edges ignored
    task run_to(input real t_stop);
        real h;

        h = step_limit(w_freq);
        while (w_t < t_stop) begin
            if (w_freq * h > 0.05)
                h = step_limit(w_freq);
            if (w_t + h >= t_stop) begin
                advance(t_stop - w_t);
                w_t = t_stop;
            end else
                advance(h);
        end
    endtask

    // ------------------------------------------------------------------
    // Next event
    // ------------------------------------------------------------------
    task plan();
        real    h, h_nominal, limit, threshold, span, slope, gap, root, b_freq, b_phase;
        integer index;
        bit     at_limit;

        take_committed();
        threshold = vco_clk ? 0.5 : 1.0;
        limit     = reset_pending ? reset_time : 1.0e30;
        h_nominal = step_limit(w_freq);
        plan_kind = HORIZON;

        for (index = 0; index < MAX_STEPS; index++) begin
            if (w_freq * h_nominal > 0.05)
                h_nominal = step_limit(w_freq);
            h = h_nominal;
            at_limit = (w_t + h >= limit);
            if (at_limit)
                h = limit - w_t;

            b_freq  = w_freq;
            b_phase = w_phase;
            advance(h);

            // Place the edge inside the step with the phase quadratic
            // that matches the trapezoid rule, then step back to it.
            if (w_phase >= threshold) begin
                gap = threshold - b_phase;
                if (gap <= 0.0 || h <= 0.0)
                    span = 0.0;
                else begin
                    slope = (w_freq - b_freq) / (2.0 * h);
                    root  = b_freq * b_freq + 4.0 * slope * gap;
                    span  = 2.0 * gap / (b_freq + $sqrt((root > 0.0) ? root : 0.0));
                    if (span > h) span = h;
                end
                advance(span - h);
                w_phase   = threshold;
                plan_kind = EDGE;
                break;
            end

            if (at_limit) begin
                w_t       = limit;
                plan_kind = RESET;
                break;
            end
        end

        p_zero = w_zero; p_nbias = w_nbias; p_x = w_x;
        p_veff = w_veff; p_freq = w_freq; p_phase = w_phase;
        plan_time = w_t;
        plan_id++;
    endtask

    // ------------------------------------------------------------------
    // Events
    // ------------------------------------------------------------------
    task check_pfd();
        if (up && dn && !reset_pending) begin
            reset_pending = 1;
            reset_time    = t_state + t_on;
        end
        set_pump();
    endtask

    task fire();
        t_state = plan_time;
        s_zero = p_zero; s_nbias = p_nbias; s_x = p_x;
        s_veff = p_veff; s_freq = p_freq; s_phase = p_phase;

        if (plan_kind == EDGE && vco_clk)
            vco_clk = 1'b0;
        else if (plan_kind == EDGE) begin
            vco_clk = 1'b1;
            s_phase = s_phase - 1.0;

            // divider
            count++;
            if (count >= divide) begin
                count  = 0;
                fb_clk = 1'b1;
                fb_edges++;
                if (!dn) begin
                    dn = 1'b1;
                    check_pfd();
                end
            end else if (count >= divide / 2)
                fb_clk = 1'b0;
        end
        else if (plan_kind == RESET) begin
            up            = 1'b0;
            dn            = 1'b0;
            reset_pending = 0;
            set_pump();
        end

        publish();
        plan();
    endtask

    // Bring the committed state up to the present time before an input acts
    task sync();
        real now;

        now = $realtime * 1.0e-12;
        while (now >= plan_time - HALF_FS)
            fire();
        take_committed();
        run_to(now);
        commit_working();
        publish();
    endtask

    // ------------------------------------------------------------------
    // Start-up
    // ------------------------------------------------------------------
    task init(input real vc1, input real vnbias, input real first_edge);
        real cycles;

        if (!loaded)
            $fatal(1, "analog_loop: init before load");

        t_state       = $realtime * 1.0e-12;
        s_zero        = vc1;
        s_nbias       = vnbias;
        s_x           = vnbias;
        s_phase       = 0.0;
        up            = 1'b0;
        dn            = 1'b0;
        reset_pending = 0;
        take_inputs();
        set_pump();
        refresh();

        // The phase is found by running the quiet loop ahead, which is
        // exact unless an input changes before the first edge.
        take_committed();
        run_to(t_state + first_edge);
        cycles  = w_phase;
        s_phase = 1.0 - cycles;

        // A stalled ring has no first edge to place, so it starts half a
        // cycle before a rising edge and waits for nbias to rise.
        if (cycles <= 0.0 && first_edge > 0.0) begin
            $warning("analog_loop: the ring is stalled at init (nbias %g V)", vnbias);
            s_phase = 0.5;
        end

        vco_clk  = (s_phase >= 0.0 && s_phase < 0.5);
        fb_clk   = 1'b0;
        count    = divide - 1;
        fb_edges = 0;
        running  = 1;
        publish();
        plan();
        -> replan;
    endtask

    // ------------------------------------------------------------------
    // Input handlers
    // ------------------------------------------------------------------
    always @(posedge ref_clk)
        if (running) begin
            sync();
            if (!up) begin
                up = 1'b1;
                check_pfd();
                plan();
                -> replan;
            end
        end

    always @(band or icp or div_sel or force_vmid or park)
        if (running) begin
            sync();
            take_inputs();
            set_pump();
            refresh();
            publish();
            plan();
            -> replan;
        end

    // ------------------------------------------------------------------
    // Scheduler
    // ------------------------------------------------------------------
    initial begin : scheduler
        integer id;
        real    delay;

        forever begin
            if (!running)
                @(replan);
            else begin
                id    = plan_id;
                delay = plan_time * 1.0e12 - $realtime;
                if (delay < 0.0)
                    delay = 0.0;
                fork
                    #(delay);
                    @(replan);
                join_any
                disable fork;

                // Every replan changes plan_id, so an unchanged id means the
                // timer ran out. The time is not compared again because the
                // delay was rounded to the 1 fs grid.
                if (running && id == plan_id)
                    fire();
            end
        end
    end

endmodule
