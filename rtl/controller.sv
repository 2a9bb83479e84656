// ==============================================================================
// controller.sv : SAR sequencer and start-up offset trim search
// ==============================================================================

`timescale 1ns / 1ps

module controller (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       runlen16,
    input  logic       cmp,
    output logic       cmp_clk,
    output logic       sample,
    output logic       short,
    output logic [8:0] up,
    output logic [8:0] dn,
    output logic [5:0] trim,
    output logic [9:0] dout,
    output logic       dvalid,
    output logic       cal_done
);

    localparam logic [1:0] CAL_SAMPLE = 2'd0;
    localparam logic [1:0] CAL_SEARCH = 2'd1;
    localparam logic [1:0] CONVERT    = 2'd2;

    localparam logic [3:0] LAST_SAMPLE   = 4'd4;
    localparam logic [3:0] FIRST_DECIDE  = 4'd5;
    localparam logic [3:0] LAST_CYCLE    = 4'd15;
    localparam logic [3:0] SEARCH_START  = 4'd11;

    // --------------------------------------------------------------------------
    // Reset synchroniser
    // --------------------------------------------------------------------------

    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // --------------------------------------------------------------------------
    // Registers
    // --------------------------------------------------------------------------

    logic [1:0] state;
    logic [3:0] cycle;
    logic [4:0] step;
    logic [3:0] ones;
    logic       decision;
    logic [9:0] decided;
    logic [9:0] sar;
    logic [5:0] trim_held;

    // The decision flip-flop samples pin cmp directly, with no gate ahead of it,
    // because cmp arrives late in the cycle. Everything else reads the decision.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) decision <= 1'b0;
        else          decision <= cmp;

    // --------------------------------------------------------------------------
    // Bit pointers
    // --------------------------------------------------------------------------

    // decided is a thermometer from bit 9 down. Its lowest set bit is the one
    // whose decision sits in the decision flip-flop.
    logic [9:0] fresh;
    logic [9:0] steer;

    assign fresh = decided & ~(decided << 1);
    assign steer = (sar & ~fresh) | (fresh & {10{decision}});

    // --------------------------------------------------------------------------
    // Trim search count
    // --------------------------------------------------------------------------

    logic [4:0] run_length;
    logic [4:0] ones_total;
    logic       keep;
    logic       run_end;

    assign run_length = runlen16 ? 5'd16 : 5'd1;
    assign ones_total = {1'b0, ones} + {4'b0, decision};
    assign keep       = ones_total > (run_length >> 1);
    assign run_end    = step == run_length;

    // --------------------------------------------------------------------------
    // Sequencer
    // --------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= CAL_SAMPLE;
            cycle     <= 4'd0;
            step      <= 5'd0;
            ones      <= 4'd0;
            decided   <= 10'd0;
            sar       <= 10'd0;
            trim_held <= 6'd0;
            sample    <= 1'b0;
            short     <= 1'b0;
            cal_done  <= 1'b0;
            dout      <= 10'd0;
            dvalid    <= 1'b0;
        end else begin
            case (state)

                // input common mode onto the top plates
                // SHORT settles for six cycles before the first trial, because it
                // starts from the sampled input, up to 1.05 V apart, and the short
                // switch has a time constant near 4 ns at the slow corner.
                CAL_SAMPLE: begin
                    cycle <= cycle + 4'd1;
                    if (cycle == SEARCH_START) begin
                        state   <= CAL_SEARCH;
                        sar     <= 10'b10_0000_0000;
                        decided <= 10'b10_0000_0000;
                        step    <= 5'd0;
                        ones    <= 4'd0;
                    end else if (cycle == FIRST_DECIDE) begin
                        sample  <= 1'b0;
                        short   <= 1'b1;
                    end else if (cycle < FIRST_DECIDE) begin
                        sample <= 1'b1;
                    end
                end

                // trim code search in sar[9:4], MSB first
                CAL_SEARCH: begin
                    if (!run_end) begin
                        step <= step + 5'd1;
                        // The first decision of a trial was evaluated before the new code.
                        if (step != 5'd0)
                            ones <= ones + {3'b0, decision};
                    end else begin
                        step <= 5'd0;
                        ones <= 4'd0;
                        if (fresh[4]) begin
                            trim_held <= {sar[9:5], keep};
                            sar       <= 10'd0;
                            decided   <= 10'd0;
                            short     <= 1'b0;
                            cal_done  <= 1'b1;
                            sample    <= 1'b1;
                            cycle     <= 4'd0;
                            state     <= CONVERT;
                        end else begin
                            sar     <= (sar & ~fresh) | (fresh & {10{keep}}) | (fresh >> 1);
                            decided <= decided | (decided >> 1);
                        end
                    end
                end

                // one conversion every 16 cycles
                default: begin
                    cycle  <= cycle + 4'd1;
                    dvalid <= 1'b0;

                    if (cycle == LAST_SAMPLE)
                        sample <= 1'b0;

                    if (cycle == FIRST_DECIDE)
                        decided <= 10'b10_0000_0000;
                    else if (cycle == LAST_CYCLE - 4'd1)
                        decided <= 10'd0;
                    else if (decided != 10'd0)
                        decided <= decided | (decided >> 1);

                    if (cycle > FIRST_DECIDE)
                        sar <= steer;

                    if (cycle == LAST_CYCLE) begin
                        dout   <= {sar[9:1], decision};
                        dvalid <= 1'b1;
                        sample <= 1'b1;
                    end
                end
            endcase
        end
    end

    // --------------------------------------------------------------------------
    // DAC drive registers
    // --------------------------------------------------------------------------

    // Each bit's pair of registers takes pin cmp at the edge that ends the cycle
    // in which that bit is decided, the same edge as the decision flip-flop, so
    // that UP and DN leave registers with no gate behind them. Only the enable
    // multiplexer stands between pin cmp and these registers, because the clear
    // never coincides with a decision. Bit 0 drives no capacitor pair.
    logic [9:0] deciding;
    logic       clearing;
    logic [8:0] up_held;
    logic [8:0] dn_held;

    assign deciding = (state != CONVERT)      ? 10'd0 :
                      (cycle == FIRST_DECIDE) ? 10'b10_0000_0000 :
                                                fresh >> 1;
    assign clearing = state != CONVERT || cycle == LAST_CYCLE - 4'd1;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            up_held <= 9'd0;
            dn_held <= 9'd0;
        end else begin
            for (int bit_index = 1; bit_index < 10; bit_index++)
                if (deciding[bit_index]) begin
                    up_held[bit_index - 1] <= cmp;
                    dn_held[bit_index - 1] <= !cmp;
                end else if (clearing) begin
                    up_held[bit_index - 1] <= 1'b0;
                    dn_held[bit_index - 1] <= 1'b0;
                end
        end
    end

    // --------------------------------------------------------------------------
    // Outputs
    // --------------------------------------------------------------------------

    // The flow moves this path onto a branch of the clock tree, so that the
    // comparator and the registers share the insertion delay.
    assign cmp_clk = clk;

    assign up   = up_held;
    assign dn   = dn_held;
    assign trim = (state == CAL_SEARCH) ? sar[9:4] : trim_held;

endmodule
