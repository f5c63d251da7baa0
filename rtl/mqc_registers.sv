// Control and status registers

`timescale 1ps/1ps
module mqc_registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_we,
    input  logic [3:0]  reg_addr,
    input  logic [7:0]  reg_wdata,
    output logic [7:0]  reg_rdata,

    output logic [1:0]  nsel_request,
    output logic        band_override,
    output logic [3:0]  band_value,
    output logic        icp_override,
    output logic [4:0]  icp_value,
    output logic        skew_hold,
    output logic [3:0]  trim_we,
    output logic [7:0]  trim_wdata,
    output logic        restart,

    input  logic [3:0]  band,
    input  logic [4:0]  icp,
    input  logic [7:0]  trim_i,
    input  logic [7:0]  trim_q,
    input  logic [7:0]  trim_ib,
    input  logic [7:0]  trim_qb,
    input  logic [10:0] count_low,
    input  logic [10:0] count_high,
    input  logic [3:0]  state,
    input  logic        locked,
    input  logic        cal_fail,
    input  logic [1:0]  tries,
    input  logic        skew_running,
    input  logic        skew_frozen,
    input  logic [3:0]  skew_rounds
);

    localparam logic [3:0] ADDR_CONTROL    = 4'h0;
    localparam logic [3:0] ADDR_BAND_VALUE = 4'h1;
    localparam logic [3:0] ADDR_ICP_VALUE  = 4'h2;
    localparam logic [3:0] ADDR_SKEW       = 4'h3;
    localparam logic [3:0] ADDR_TRIM_I     = 4'h4;
    localparam logic [3:0] ADDR_TRIM_Q     = 4'h5;
    localparam logic [3:0] ADDR_TRIM_IB    = 4'h6;
    localparam logic [3:0] ADDR_TRIM_QB    = 4'h7;
    localparam logic [3:0] ADDR_BAND       = 4'h8;
    localparam logic [3:0] ADDR_ICP        = 4'h9;
    localparam logic [3:0] ADDR_COUNT_LOW  = 4'hA;
    localparam logic [3:0] ADDR_COUNT_HIGH = 4'hB;
    localparam logic [3:0] ADDR_COUNT_MSB  = 4'hC;
    localparam logic [3:0] ADDR_STATUS     = 4'hD;
    localparam logic [3:0] ADDR_SKEW_STATE = 4'hE;

    // hold the writable registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            nsel_request  <= 2'b10;
            band_override <= 1'b0;
            icp_override  <= 1'b0;
            band_value    <= 4'd8;
            icp_value     <= 5'd16;
            skew_hold     <= 1'b0;
        end else if (reg_we) begin
            case (reg_addr)
                ADDR_CONTROL: begin
                    nsel_request  <= reg_wdata[1:0];
                    band_override <= reg_wdata[2];
                    icp_override  <= reg_wdata[3];
                end
                ADDR_BAND_VALUE: band_value <= reg_wdata[3:0];
                ADDR_ICP_VALUE:  icp_value  <= reg_wdata[4:0];
                ADDR_SKEW:       skew_hold  <= reg_wdata[0];
                default: ;
            endcase
        end
    end

    // decode the restart and trim strobes
    always @(*) begin
        restart = reg_we && (reg_addr == ADDR_CONTROL || reg_addr == ADDR_BAND_VALUE
                             || reg_addr == ADDR_ICP_VALUE);
        trim_wdata = reg_wdata;
        trim_we = 4'b0000;
        if (reg_we) begin
            case (reg_addr)
                ADDR_TRIM_I:  trim_we = 4'b0001;
                ADDR_TRIM_Q:  trim_we = 4'b0010;
                ADDR_TRIM_IB: trim_we = 4'b0100;
                ADDR_TRIM_QB: trim_we = 4'b1000;
                default: ;
            endcase
        end
    end

    // select the read data
    always @(*) begin
        case (reg_addr)
            ADDR_CONTROL:    reg_rdata = {4'b0000, icp_override, band_override, nsel_request};
            ADDR_BAND_VALUE: reg_rdata = {4'b0000, band_value};
            ADDR_ICP_VALUE:  reg_rdata = {3'b000, icp_value};
            ADDR_SKEW:       reg_rdata = {7'b0000000, skew_hold};
            ADDR_TRIM_I:     reg_rdata = trim_i;
            ADDR_TRIM_Q:     reg_rdata = trim_q;
            ADDR_TRIM_IB:    reg_rdata = trim_ib;
            ADDR_TRIM_QB:    reg_rdata = trim_qb;
            ADDR_BAND:       reg_rdata = {4'b0000, band};
            ADDR_ICP:        reg_rdata = {3'b000, icp};
            ADDR_COUNT_LOW:  reg_rdata = count_low[7:0];
            ADDR_COUNT_HIGH: reg_rdata = count_high[7:0];
            ADDR_COUNT_MSB:  reg_rdata = {1'b0, count_high[10:8], 1'b0, count_low[10:8]};
            ADDR_STATUS:     reg_rdata = {tries, cal_fail, locked, state};
            ADDR_SKEW_STATE: reg_rdata = {2'b00, skew_rounds, skew_frozen, skew_running};
            default:         reg_rdata = 8'h00;
        endcase
    end

endmodule
