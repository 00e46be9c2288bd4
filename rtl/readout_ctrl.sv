`timescale 1ns / 1ps

module readout_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [3:0] csel,
    input  logic [1:0] gsel,
    output logic       rst_i,
    output logic       rst_s,
    output logic       smp,
    output logic [3:0] cs,
    output logic       gb,
    output logic       gc,
    output logic       valid
);

    localparam logic [7:0] LAST_CYCLE = 8'd224;
    localparam logic [7:0] SMP_OPEN = 8'd0;
    localparam logic [7:0] CTIA_RESET = 8'd1;
    localparam logic [7:0] VALID_RISE = 8'd4;
    localparam logic [7:0] VALID_FALL = 8'd14;
    localparam logic [7:0] STAGE_RESET = 8'd15;
    localparam logic [7:0] CTIA_RELEASE = 8'd18;
    localparam logic [7:0] STAGE_RELEASE = 8'd25;
    localparam logic [1:0] BLANK_FRAMES = 2'd3;

    // reset released on the clock
    logic reset_meta, reset_sync;
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reset_meta <= 1'b0;
            reset_sync <= 1'b0;
        end else begin
            reset_meta <= 1'b1;
            reset_sync <= reset_meta;
        end
    end

    // pin synchroniser and stability check
    logic [5:0] select_meta, select_sync, select_last;
    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            select_meta <= '0;
            select_sync <= '0;
            select_last <= '0;
        end else begin
            select_meta <= {gsel, csel};
            select_sync <= select_meta;
            select_last <= select_sync;
        end
    end

    // frame counter; reset leaves it in the stage reset, so the
    // first full window follows release
    logic [7:0] cycle, next_cycle;
    assign next_cycle = (cycle == LAST_CYCLE) ? 8'd0 : cycle + 8'd1;

    logic [1:0] frames;
    logic       armed;
    logic [1:0] gain;

    always_ff @(posedge clk or negedge reset_sync) begin
        if (!reset_sync) begin
            cycle  <= STAGE_RESET;
            frames <= '0;
            armed  <= 1'b0;
            gain   <= '0;
            rst_i  <= 1'b1;
            rst_s  <= 1'b1;
            smp    <= 1'b1;
            cs     <= '0;
            gb     <= 1'b0;
            gc     <= 1'b0;
            valid  <= 1'b0;
        end else begin
            cycle <= next_cycle;

            if (next_cycle == SMP_OPEN) begin
                armed <= (frames == BLANK_FRAMES);
                if (frames != BLANK_FRAMES)
                    frames <= frames + 2'd1;
            end

            // shadow register: a word is taken only when it was equal on two cycles
            if (next_cycle == CTIA_RESET && select_sync == select_last) begin
                gain <= select_sync[5:4];
                cs   <= select_sync[3:0];
            end

            if (next_cycle == STAGE_RESET) begin
                gb <= gain[1] | gain[0];
                gc <= gain[1];
            end

            smp   <= !(next_cycle < STAGE_RESET);
            rst_i <= (next_cycle >= CTIA_RESET) && (next_cycle < CTIA_RELEASE);
            rst_s <= (next_cycle >= STAGE_RESET) && (next_cycle < STAGE_RELEASE);
            valid <= armed && (next_cycle >= VALID_RISE) && (next_cycle < VALID_FALL);
        end
    end

endmodule
