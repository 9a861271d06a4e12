// ---------------------------------------------------------------------
// sam_ctrl.sv    start-up trim search and calibration sequencer
// ---------------------------------------------------------------------

`timescale 1ns / 1ns

module sam_ctrl (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       cmp,
    output reg  [5:0] trim,
    output reg        cal,
    output wire       ca_rst,
    output wire       int_rst,
    output wire       strobe,
    output reg        settle,
    output reg        cal_done
);

    localparam logic [1:0] WAIT   = 2'd0,
                           SEARCH = 2'd1,
                           DONE   = 2'd2;

    localparam logic [3:0] WAIT_LAST  = 4'd8,
                           PHASE_LAST = 4'd8;

    // Reset synchroniser
    reg [1:0] sync;
    wire      sync_rst_n = sync[1];

    always @(posedge clk or negedge rst_n)
        if (!rst_n)
            sync <= 2'b00;
        else
            sync <= {sync[0], 1'b1};

    // Sequencer on rising edges
    reg [1:0] state;
    reg [3:0] count;
    reg [5:0] bit_mask;
    reg       reset_request;

    always @(posedge clk or negedge sync_rst_n)
        if (!sync_rst_n) begin
            state         <= WAIT;
            count         <= 4'd0;
            bit_mask      <= 6'b100000;
            trim          <= 6'd0;
            cal           <= 1'b1;
            settle        <= 1'b1;
            cal_done      <= 1'b0;
            reset_request <= 1'b1;
        end else begin
            case (state)
                WAIT:
                    if (count == WAIT_LAST) begin
                        state         <= SEARCH;
                        count         <= 4'd0;
                        trim          <= bit_mask;
                        settle        <= 1'b0;
                        reset_request <= 1'b1;
                    end else
                        count <= count + 4'd1;

                SEARCH: begin
                    reset_request <= 1'b0;

                    if (count == PHASE_LAST) begin
                        count    <= 4'd0;
                        bit_mask <= bit_mask >> 1;

                        // cmp high means too much trim, so the trial bit is cleared
                        if (bit_mask[0]) begin
                            state    <= DONE;
                            trim     <= cmp ? trim & ~bit_mask : trim;
                            cal      <= 1'b0;
                            cal_done <= 1'b1;
                        end else begin
                            trim          <= (cmp ? trim & ~bit_mask : trim) | (bit_mask >> 1);
                            reset_request <= 1'b1;
                        end
                    end else
                        count <= count + 4'd1;
                end

                default: ;
            endcase
        end

    // Falling-edge timing of resets and strobe
    // The resets fall half a cycle after they rise, so each integration spans whole
    // cycles. The strobe lasts only the half cycle before the next reset: the comparator's
    // kickback on vcm at both strobe edges then settles while the integrator is held in
    // reset, not during the next integration.
    reg release_mark;
    reg strobe_mark;
    reg strobe_clear;

    always @(negedge clk or negedge sync_rst_n)
        if (!sync_rst_n) begin
            release_mark <= 1'b0;
            strobe_mark  <= 1'b0;
        end else begin
            release_mark <= reset_request && state != WAIT;
            strobe_mark  <= state == SEARCH && count == PHASE_LAST;
        end

    always @(posedge clk or negedge sync_rst_n)
        if (!sync_rst_n)
            strobe_clear <= 1'b0;
        else
            strobe_clear <= strobe_mark;

    assign ca_rst  = reset_request & ~release_mark;
    assign int_rst = reset_request & ~release_mark;
    assign strobe  = strobe_mark & ~strobe_clear;

endmodule
