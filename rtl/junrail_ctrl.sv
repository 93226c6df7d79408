// ------------------------------------------------------------------
// junrail_ctrl.sv  Junrail PLL controller
// ------------------------------------------------------------------
module junrail_ctrl #(
    parameter int         START_CYCLES = 128,
    parameter logic [3:0] PUMP_N12     = 4'd14,
    parameter logic [3:0] PUMP_N14     = 4'd14,
    parameter logic [3:0] PUMP_N16     = 4'd14,
    parameter logic [3:0] PUMP_N18     = 4'd14
) (
    input  logic       ref_clk,
    input  logic       fb_clk,
    input  logic       rst_n,

    // registers, on ref_clk
    input  logic       reg_write,
    input  logic [3:0] reg_address,
    input  logic [7:0] reg_write_data,
    output logic [7:0] reg_read_data,

    // analog controls
    output logic [2:0] band,
    output logic [3:0] icp,
    output logic [1:0] div_sel,
    output logic       force_vmid,
    output logic       park,
    output logic       sel,

    // status
    output logic       lock,
    output logic       lol,
    output logic       lor,
    output logic       cal_done,
    output logic       cal_fail
);

    logic       ref_rst_n;
    logic       fb_rst_n;
    logic [6:0] gray;
    logic [6:0] count;
    logic       lor_fb;
    logic       lor_seen;
    logic       closed;
    logic       lor_release;
    logic       park_sequence;
    logic       lock_sequence;

    logic       enable;
    logic       bypass;
    logic       band_manual;
    logic       icp_manual;
    logic [1:0] div_sel_request;
    logic [2:0] band_request;
    logic [3:0] icp_request;
    logic [2:0] lock_cfg;
    logic [3:0] pump_code [4];
    logic       start_cal;
    logic       div_sel_written;
    logic       lol_clear;
    logic       lor_clear;
    logic       lor_status;

    // ---------------------------------------------------------------- resets
    junrail_reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));
    junrail_reset_sync fb_reset  (.clk(fb_clk),  .rst_n(rst_n), .rst_sync_n(fb_rst_n));

    // ---------------------------------------------------------------- feedback count
    junrail_fb_counter counter (.fb_clk(fb_clk), .rst_n(fb_rst_n), .gray(gray));
    junrail_count_sampler sampler (.ref_clk(ref_clk), .rst_n(ref_rst_n), .gray(gray), .count(count));

    // ---------------------------------------------------------------- lost reference
    junrail_lor_detect detector (
        .ref_clk(ref_clk), .ref_rst_n(ref_rst_n), .fb_clk(fb_clk), .fb_rst_n(fb_rst_n),
        .closed(closed), .clear(lor_release), .lor(lor_fb)
    );
    junrail_sync lor_stage (.clk(ref_clk), .rst_n(ref_rst_n), .data(lor_fb), .sync(lor_seen));

    // ---------------------------------------------------------------- registers
    junrail_registers #(
        .PUMP_N12(PUMP_N12), .PUMP_N14(PUMP_N14), .PUMP_N16(PUMP_N16), .PUMP_N18(PUMP_N18)
    ) registers (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .write(reg_write), .address(reg_address), .write_data(reg_write_data), .read_data(reg_read_data),
        .enable(enable), .bypass(bypass), .band_manual(band_manual), .icp_manual(icp_manual),
        .div_sel(div_sel_request), .band(band_request), .icp(icp_request), .lock_cfg(lock_cfg),
        .pump_code(pump_code),
        .start_cal(start_cal), .div_sel_written(div_sel_written), .lol_clear(lol_clear), .lor_clear(lor_clear),
        .band_applied(band), .icp_applied(icp), .div_sel_applied(div_sel),
        .status({cal_fail, cal_done, lor_status, lol, lock})
    );

    // ---------------------------------------------------------------- sequencer
    junrail_sequencer #(.START_CYCLES(START_CYCLES)) sequencer (
        .clk(ref_clk), .rst_n(ref_rst_n),
        .enable(enable), .bypass(bypass), .band_manual(band_manual), .icp_manual(icp_manual),
        .div_sel_request(div_sel_request), .band_request(band_request), .icp_request(icp_request),
        .lock_cfg(lock_cfg), .pump_code(pump_code),
        .start_cal(start_cal), .div_sel_written(div_sel_written), .lol_clear(lol_clear), .lor_clear(lor_clear),
        .count(count), .lor_seen(lor_seen),
        .band(band), .icp(icp), .div_sel(div_sel), .force_vmid(force_vmid), .park(park_sequence),
        .sel(sel), .closed(closed), .lor_release(lor_release),
        .lock(lock_sequence), .lol(lol), .lor(lor_status), .cal_done(cal_done), .cal_fail(cal_fail)
    );

    // ---------------------------------------------------------------- without the reference
    // The feedback-domain flag parks the pump and clears lock at once,
    // because the reference domain stops with its clock. The band holds
    // for the same reason.
    assign park = park_sequence | lor_fb;
    assign lock = lock_sequence & ~lor_fb;
    assign lor  = lor_fb;

endmodule
