// ------------------------------------------------------------------
// junrail_sequencer.sv  start wait, band search, lock and recovery
// ------------------------------------------------------------------
module junrail_sequencer #(
    parameter int START_CYCLES    = 128,  // bias and replica settling
    parameter int SETTLE_CYCLES   = 8,    // after each band change
    parameter int HANDOVER_CYCLES = 16,   // clock switch back to the reference
    parameter int HOLD_CYCLES     = 8     // parked after the reference returns
) (
    input  logic       clk,
    input  logic       rst_n,

    // settings
    input  logic       enable,
    input  logic       bypass,
    input  logic       band_manual,
    input  logic       icp_manual,
    input  logic [1:0] div_sel_request,
    input  logic [2:0] band_request,
    input  logic [3:0] icp_request,
    input  logic [2:0] lock_cfg,
    input  logic [3:0] pump_code [4],

    // events
    input  logic       start_cal,
    input  logic       div_sel_written,
    input  logic       lol_clear,
    input  logic       lor_clear,

    // feedback
    input  logic [6:0] count,
    input  logic       lor_seen,

    // analog controls
    output logic [2:0] band,
    output logic [3:0] icp,
    output logic [1:0] div_sel,
    output logic       force_vmid,
    output logic       park,
    output logic       sel,
    output logic       closed,
    output logic       lor_release,

    // status
    output logic       lock,
    output logic       lol,
    output logic       lor,
    output logic       cal_done,
    output logic       cal_fail
);

    typedef enum logic [3:0] {
        IDLE, WAIT, SETTLE, COUNT, DECIDE, ACQUIRE, LOCKED, FAIL, HANDOVER, HOLD
    } state_t;

    localparam logic [6:0] TARGET = 7'd32;

    state_t     state;
    logic [8:0] timer;
    logic [4:0] cycle;
    logic [6:0] mark;
    logic [6:0] window;
    logic       window_end;

    // search
    logic [2:0] trial;
    logic [1:0] trial_bit;
    logic [2:0] trial_kept;
    logic [2:0] result;
    logic       pairing;
    logic [6:0] counts [8];
    logic [7:0] valid;
    logic [2:0] above;

    // lock
    logic [2:0] good;
    logic [2:0] lock_windows;
    logic [8:0] lock_limit;
    logic       lock_now;
    logic signed [7:0] error;
    logic signed [7:0] sum;
    logic signed [7:0] sum_next;
    logic       searched;
    logic       pll_selected;
    logic       enable_last;
    logic       restart;

    // ---------------------------------------------------------------- windows
    assign window     = count - mark;
    assign window_end = cycle == 5'd31;
    assign error      = $signed({1'b0, window}) - $signed({1'b0, TARGET});
    assign sum_next   = sum + error;

    assign lock_windows = lock_cfg < 3'd2 ? 3'd2 : lock_cfg;
    assign lock_limit   = 9'd128 + 9'd32 * (9'(lock_windows) + 9'd2);
    assign lock_now     = window_end && window == TARGET && good + 3'd1 >= lock_windows;

    // ---------------------------------------------------------------- search
    // A band is kept while it is not fast. The final band and the one above
    // it then bracket the target, and search keeps the nearer count.
    assign trial_kept = window <= TARGET ? trial : trial & ~(3'd1 << trial_bit);
    assign above      = result + 3'd1;

    assign restart = start_cal || div_sel_written || enable != enable_last;

    // ---------------------------------------------------------------- outputs
    assign sel    = pll_selected && !bypass;
    assign closed = state == ACQUIRE || state == LOCKED;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) icp <= 4'd0;
        else        icp <= icp_manual ? icp_request : pump_code[div_sel];
    end

    // ---------------------------------------------------------------- sequence
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state        <= WAIT;
            timer        <= '0;
            cycle        <= '0;
            mark         <= '0;
            trial        <= 3'd4;
            trial_bit    <= 2'd2;
            result       <= '0;
            pairing      <= 1'b0;
            for (int index = 0; index < 8; index++)
                counts[index] <= '0;
            valid        <= '0;
            good         <= '0;
            sum          <= '0;
            searched     <= 1'b0;
            pll_selected <= 1'b0;
            enable_last  <= 1'b1;
            band         <= 3'd4;
            div_sel      <= 2'd2;
            force_vmid   <= 1'b1;
            park         <= 1'b1;
            lor_release  <= 1'b0;
            lock         <= 1'b0;
            lol          <= 1'b0;
            lor          <= 1'b0;
            cal_done     <= 1'b0;
            cal_fail     <= 1'b0;
        end else begin
            enable_last <= enable;
            lor_release <= lor_seen && !closed;
            timer       <= timer + 9'd1;
            cycle       <= cycle + 5'd1;
            if (window_end)
                mark <= count;
            if (lol_clear)
                lol <= 1'b0;
            if (lor_clear)
                lor <= 1'b0;

            // A restart while the PLL clock is selected first hands clk_out
            // back to the reference. Band, force and div_sel hold until the
            // switch has had time to do so.
            if (restart) begin
                lock         <= 1'b0;
                cal_done     <= 1'b0;
                cal_fail     <= 1'b0;
                lol          <= 1'b0;
                pll_selected <= 1'b0;
                timer        <= '0;
                if (sel) begin
                    state <= HANDOVER;
                end else begin
                    div_sel    <= div_sel_request;
                    force_vmid <= 1'b1;
                    park       <= 1'b1;
                    if (enable) state <= WAIT;
                    else        state <= IDLE;
                end
            end else begin
                case (state)
                    IDLE: begin
                        timer <= '0;
                    end

                    HANDOVER: begin
                        if (timer == 9'(HANDOVER_CYCLES - 1)) begin
                            div_sel    <= div_sel_request;
                            force_vmid <= 1'b1;
                            park       <= 1'b1;
                            timer      <= '0;
                            if (enable) state <= WAIT;
                            else        state <= IDLE;
                        end
                    end

                    WAIT: begin
                        band <= band_manual ? band_request : 3'd4;
                        if (timer == 9'(START_CYCLES - 1)) begin
                            timer <= '0;
                            if (band_manual) begin
                                cycle      <= '0;
                                mark       <= count;
                                good       <= '0;
                                searched   <= 1'b1;
                                force_vmid <= 1'b0;
                                park       <= 1'b0;
                                state      <= ACQUIRE;
                            end else begin
                                trial     <= 3'd4;
                                trial_bit <= 2'd2;
                                result    <= '0;
                                pairing   <= 1'b0;
                                valid     <= '0;
                                state     <= SETTLE;
                            end
                        end
                    end

                    SETTLE: begin
                        if (timer == 9'(SETTLE_CYCLES - 1)) begin
                            cycle <= '0;
                            mark  <= count;
                            state <= COUNT;
                        end
                    end

                    COUNT: begin
                        if (window_end) begin
                            counts[trial] <= window;
                            valid[trial]  <= 1'b1;
                            timer         <= '0;
                            if (pairing) begin
                                state <= DECIDE;
                            end else begin
                                result <= trial_kept;
                                if (trial_bit != 2'd0) begin
                                    trial     <= trial_kept | (3'd1 << (trial_bit - 2'd1));
                                    band      <= trial_kept | (3'd1 << (trial_bit - 2'd1));
                                    trial_bit <= trial_bit - 2'd1;
                                    state     <= SETTLE;
                                end else begin
                                    pairing <= 1'b1;
                                    state   <= DECIDE;
                                end
                            end
                        end
                    end

                    DECIDE: begin
                        timer <= '0;
                        if (!valid[result]) begin
                            trial <= result;
                            band  <= result;
                            state <= SETTLE;
                        end else if (result != 3'd7 && !valid[above]) begin
                            trial <= above;
                            band  <= above;
                            state <= SETTLE;
                        end else begin
                            // No count test at the end bands: an end band tunes
                            // well beyond its vmid count, and only the lock
                            // timeout decides that a target is out of reach.
                            if (result != 3'd7 && distance(counts[above]) < distance(counts[result]))
                                band <= above;
                            else
                                band <= result;
                            cycle      <= '0;
                            mark       <= count;
                            good       <= '0;
                            searched   <= 1'b1;
                            force_vmid <= 1'b0;
                            park       <= 1'b0;
                            state      <= ACQUIRE;
                        end
                    end

                    ACQUIRE: begin
                        if (lor_seen) begin
                            lor   <= 1'b1;
                            park  <= 1'b1;
                            timer <= '0;
                            state <= HOLD;
                        end else if (lock_now) begin
                            lock         <= 1'b1;
                            cal_done     <= 1'b1;
                            pll_selected <= 1'b1;
                            sum          <= '0;
                            state        <= LOCKED;
                        end else if (timer == lock_limit - 9'd1) begin
                            timer <= '0;
                            if (searched) begin
                                cal_done <= 1'b1;
                                cal_fail <= 1'b1;
                                park     <= 1'b1;
                                state    <= FAIL;
                            end else if (sel) begin
                                cal_done     <= 1'b0;
                                pll_selected <= 1'b0;
                                state        <= HANDOVER;
                            end else begin
                                cal_done   <= 1'b0;
                                force_vmid <= 1'b1;
                                park       <= 1'b1;
                                state      <= WAIT;
                            end
                        end else if (window_end) begin
                            good <= window == TARGET ? good + 3'd1 : 3'd0;
                        end
                    end

                    LOCKED: begin
                        if (lor_seen) begin
                            lor   <= 1'b1;
                            lock  <= 1'b0;
                            park  <= 1'b1;
                            timer <= '0;
                            state <= HOLD;
                        end else if (window_end) begin
                            if (error >= 8'sd2 || error <= -8'sd2 || sum_next >= 8'sd2 || sum_next <= -8'sd2) begin
                                lol      <= 1'b1;
                                lock     <= 1'b0;
                                good     <= '0;
                                timer    <= '0;
                                searched <= 1'b0;
                                state    <= ACQUIRE;
                            end else begin
                                sum <= sum_next;
                            end
                        end
                    end

                    // The reference is back after a loss. The pump stays parked
                    // while the feedback domain clears its flag, then the loop
                    // closes again in the same band without a search.
                    HOLD: begin
                        if (timer >= 9'(HOLD_CYCLES - 1) && !lor_seen && !lor_release) begin
                            cycle       <= '0;
                            mark        <= count;
                            good        <= '0;
                            timer       <= '0;
                            searched    <= 1'b0;
                            park        <= 1'b0;
                            state       <= ACQUIRE;
                        end
                    end

                    FAIL: begin
                        timer <= '0;
                    end

                    default: state <= IDLE;
                endcase
            end
        end
    end

    function automatic logic [6:0] distance(input logic [6:0] value);
        return value > TARGET ? value - TARGET : TARGET - value;
    endfunction

endmodule
