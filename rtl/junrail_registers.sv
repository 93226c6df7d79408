// ------------------------------------------------------------------
// junrail_registers.sv  control and status registers
// ------------------------------------------------------------------
module junrail_registers #(
    parameter logic [3:0] PUMP_N12 = 4'd14,
    parameter logic [3:0] PUMP_N14 = 4'd14,
    parameter logic [3:0] PUMP_N16 = 4'd14,
    parameter logic [3:0] PUMP_N18 = 4'd14
) (
    input  logic       clk,
    input  logic       rst_n,

    // bus
    input  logic       write,
    input  logic [3:0] address,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [7:0] write_data,      // bits 7 to 5 are reserved
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [7:0] read_data,

    // settings
    output logic       enable,
    output logic       bypass,
    output logic       band_manual,
    output logic       icp_manual,
    output logic [1:0] div_sel,
    output logic [2:0] band,
    output logic [3:0] icp,
    output logic [2:0] lock_cfg,
    output logic [3:0] pump_code [4],

    // events
    output logic       start_cal,
    output logic       div_sel_written,
    output logic       lol_clear,
    output logic       lor_clear,

    // read back
    input  logic [2:0] band_applied,
    input  logic [3:0] icp_applied,
    input  logic [1:0] div_sel_applied,
    input  logic [4:0] status
);

    // ---------------------------------------------------------------- map
    localparam logic [3:0] CTRL     = 4'h0;
    localparam logic [3:0] DIV_SEL  = 4'h1;
    localparam logic [3:0] BAND     = 4'h2;
    localparam logic [3:0] ICP      = 4'h3;
    localparam logic [3:0] LOCK_CFG = 4'h4;
    localparam logic [3:0] STATUS   = 4'h5;
    localparam logic [3:0] APPLIED  = 4'h6;     // band and div_sel in use
    localparam logic [3:0] PUMP_NOW = 4'h7;     // pump code in use
    localparam logic [3:0] PUMP     = 4'h8;     // 8 to b, N = 12 to 18

    logic write_ctrl;
    logic write_status;
    logic pump_address;

    assign write_ctrl   = write && address == CTRL;
    assign write_status = write && address == STATUS;
    assign pump_address = address[3:2] == PUMP[3:2];

    // ---------------------------------------------------------------- write
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable       <= 1'b1;
            bypass       <= 1'b0;
            band_manual  <= 1'b0;
            icp_manual   <= 1'b0;
            div_sel      <= 2'd2;
            band         <= 3'd4;
            icp          <= PUMP_N16;
            lock_cfg     <= 3'd3;
            pump_code[0] <= PUMP_N12;
            pump_code[1] <= PUMP_N14;
            pump_code[2] <= PUMP_N16;
            pump_code[3] <= PUMP_N18;
        end else if (write && pump_address) begin
            pump_code[address[1:0]] <= write_data[3:0];
        end else if (write) begin
            case (address)
                CTRL: begin
                    enable      <= write_data[0];
                    bypass      <= write_data[1];
                    band_manual <= write_data[3];
                    icp_manual  <= write_data[4];
                end
                DIV_SEL:  div_sel  <= write_data[1:0];
                BAND:     band     <= write_data[2:0];
                ICP:      icp      <= write_data[3:0];
                LOCK_CFG: lock_cfg <= write_data[2:0];
                default: ;
            endcase
        end
    end

    // ---------------------------------------------------------------- events
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start_cal       <= 1'b0;
            div_sel_written <= 1'b0;
            lol_clear       <= 1'b0;
            lor_clear       <= 1'b0;
        end else begin
            start_cal       <= write_ctrl && write_data[2];
            div_sel_written <= write && address == DIV_SEL;
            lol_clear       <= write_status && write_data[1];
            lor_clear       <= write_status && write_data[2];
        end
    end

    // ---------------------------------------------------------------- read
    always_comb begin
        case (address)
            CTRL:     read_data = {3'b0, icp_manual, band_manual, 1'b0, bypass, enable};
            DIV_SEL:  read_data = {6'b0, div_sel};
            BAND:     read_data = {5'b0, band};
            ICP:      read_data = {4'b0, icp};
            LOCK_CFG: read_data = {5'b0, lock_cfg};
            STATUS:   read_data = {3'b0, status};
            APPLIED:  read_data = {2'b0, div_sel_applied, 1'b0, band_applied};
            PUMP_NOW: read_data = {4'b0, icp_applied};
            4'h8:     read_data = {4'b0, pump_code[0]};
            4'h9:     read_data = {4'b0, pump_code[1]};
            4'ha:     read_data = {4'b0, pump_code[2]};
            4'hb:     read_data = {4'b0, pump_code[3]};
            default:  read_data = 8'h00;
        endcase
    end

endmodule
