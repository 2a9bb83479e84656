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
    logic       long_run;
    logic       decision;
    logic [9:0] decided;
    logic [9:0] sar;
    logic [8:0] code;
    logic [5:0] trim_held;
    logic       dac_on;
    logic [8:0] up_held;
    logic [8:0] unapplied;

    // The decision flip-flop samples pin cmp directly, with no gate ahead of it,
    // because cmp arrives late in the cycle. It alone captures bit 0 and every
    // calibration decision.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) decision <= 1'b0;
        else          decision <= cmp;

    // --------------------------------------------------------------------------
    // Bit pointers
    // --------------------------------------------------------------------------

    // decided is a thermometer from bit 9 down, and fresh its lowest set bit.
    // In the search that is the bit on trial, in conversion the bit that the
    // comparator is deciding.
    logic [9:0] fresh;

    assign fresh = decided & ~(decided << 1);

    // --------------------------------------------------------------------------
    // Trim search count
    // --------------------------------------------------------------------------

    logic [4:0] run_length;
    logic [4:0] ones_total;
    logic       keep;
    logic       run_end;

    logic [9:0] next_trial;

    assign run_length = long_run ? 5'd16 : 5'd1;
    assign ones_total = {1'b0, ones} + {4'b0, decision};
    assign keep       = ones_total > (run_length >> 1);
    assign run_end    = step == run_length;
    assign next_trial = (sar & ~fresh) | (fresh & {10{keep}}) | (fresh >> 1);

    // --------------------------------------------------------------------------
    // Sequencer
    // --------------------------------------------------------------------------

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            state     <= CAL_SAMPLE;
            cycle     <= 4'd0;
            step      <= 5'd0;
            ones      <= 4'd0;
            long_run  <= 1'b0;
            decided   <= 10'd0;
            sar       <= 10'd0;
            code      <= 9'd0;
            trim_held <= 6'd0;
            sample    <= 1'b0;
            short     <= 1'b0;
            cal_done  <= 1'b0;
            dout      <= 10'd0;
            dvalid    <= 1'b0;
            dac_on    <= 1'b0;
        end else begin
            case (state)

                // input common mode onto the top plates
                // SHORT settles for six cycles before the first trial, because it
                // starts from the sampled input, up to 1.05 V apart, and the short
                // switch has a time constant near 4 ns at the slow corner.
                CAL_SAMPLE: begin
                    cycle <= cycle + 4'd1;

                    // RUNLEN16 has no synchroniser, so it is read once here and
                    // a later change cannot cut a trial short.
                    if (cycle == 4'd0)
                        long_run <= runlen16;

                    if (cycle == SEARCH_START) begin
                        state     <= CAL_SEARCH;
                        sar       <= 10'b10_0000_0000;
                        trim_held <= 6'b10_0000;
                        decided   <= 10'b10_0000_0000;
                        step      <= 5'd0;
                        ones      <= 4'd0;
                    end else if (cycle == FIRST_DECIDE) begin
                        sample  <= 1'b0;
                        short   <= 1'b1;
                    end else if (cycle < FIRST_DECIDE) begin
                        sample <= 1'b1;
                    end
                end

                // trim code search in sar[9:4], MSB first
                // The trim register takes each trial code with the SAR register,
                // so that TRIM leaves a flip-flop and reaches the comparator
                // well ahead of its integration (trim_settle.tcl).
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
                            sar       <= next_trial;
                            trim_held <= next_trial[9:4];
                            decided   <= decided | (decided >> 1);
                        end
                    end
                end

                // one conversion every 16 cycles
                default: begin
                    cycle  <= cycle + 4'd1;
                    dvalid <= 1'b0;
                    dac_on <= cycle != LAST_CYCLE - 4'd1;

                    if (cycle == LAST_SAMPLE)
                        sample <= 1'b0;

                    // bit 9 is decided in cycle 5 and bit 0 in cycle 14
                    if (cycle == LAST_SAMPLE)
                        decided <= 10'b10_0000_0000;
                    else if (cycle == LAST_CYCLE - 4'd1)
                        decided <= 10'd0;
                    else if (decided != 10'd0)
                        decided <= decided | (decided >> 1);

                    // bits 9 to 1 leave the DAC registers just before their clear
                    if (cycle == LAST_CYCLE - 4'd1)
                        code <= up_held;

                    if (cycle == LAST_CYCLE) begin
                        dout   <= {code, decision};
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

    // Each DAC bit has one register that takes pin cmp on D, at the edge that
    // ends the cycle in which the bit is decided. UP is that register, and the
    // code takes bits 9 to 1 from the same registers, so that the DAC and the
    // code see one capture. The bit's pointer opens a clock gate for that edge
    // alone, and the clear comes from register dac_on on the reset and set pins,
    // so that no gate stands before D. Beside each register a flag on the same
    // gated clock falls at that edge, and DN is the NOR of the register and the
    // flag: both are launched from one edge, so DN rises only once the register
    // holds a zero, and the register's rise on a one reaches the NOR about as
    // the flag's fall does. Bit 0 drives no capacitor pair.
    logic [8:0] pointer;
    logic [8:0] dac_clock;

    assign pointer = (state == CONVERT) ? fresh[9:1] : 9'd0;

    for (genvar k = 0; k < 9; k++) begin : dac_bit
        sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(pointer[k]), .GCLK(dac_clock[k]));

        always_ff @(posedge dac_clock[k] or negedge dac_on)
            if (!dac_on) up_held[k] <= 1'b0;
            else         up_held[k] <= cmp;

        always_ff @(posedge dac_clock[k] or negedge dac_on)
            if (!dac_on) unapplied[k] <= 1'b1;
            else         unapplied[k] <= 1'b0;
    end

    // --------------------------------------------------------------------------
    // Outputs
    // --------------------------------------------------------------------------

    // The flow moves this path onto a branch of the clock tree, so that the
    // comparator and the registers share the insertion delay.
    assign cmp_clk = clk;

    assign up   = up_held;
    assign dn   = ~(up_held | unapplied);
    assign trim = trim_held;

endmodule
