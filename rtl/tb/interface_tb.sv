// ==============================================================================
// interface_tb.sv : late comparator decisions against the routed controller
// ==============================================================================

`timescale 1ps / 1ps

module interface_tb;

    parameter int FIRST_PS = 1500;      // first late decision after cmp_clk falls
    parameter int STEP_PS  = 20;
    parameter int STEPS    = 100;
    parameter int FAST_PS  = 1000;      // decision time of every other residue
    parameter int WARM_UP  = 2;         // conversions before the first case

    localparam int PERIOD_PS = 6250;
    localparam int CASES     = 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       runlen16 = 1'b0;
    logic       cmp = 1'b0;
    wire        cmp_clk, sample, short, dvalid, cal_done;
    wire  [8:0] up, dn;
    wire  [5:0] trim;
    wire  [9:0] dout;

    controller dut (.clk(clk), .rst_n(rst_n), .runlen16(runlen16), .cmp(cmp), .cmp_clk(cmp_clk),
                    .sample(sample), .short(short), .up(up), .dn(dn), .trim(trim), .dout(dout),
                    .dvalid(dvalid), .cal_done(cal_done));

    initial $sdf_annotate("controller.sdf", dut);

    always #(PERIOD_PS / 2) clk = !clk;

    // --------------------------------------------------------------------------
    // Cases
    // --------------------------------------------------------------------------

    // Inputs in quarter LSB. The residue of the decided bit is a quarter LSB,
    // so that decision is late; every other residue is at least 0.75 LSB.
    // Bit 9 decides the input itself, bit 5 decides it after 256 - 128 - 64 - 32.
    function automatic int case_input(int index);
        case (index)
            0:       return 1;
            1:       return -1;
            2:       return 128 + 1;
            default: return 128 - 1;
        endcase
    endfunction

    function automatic int case_bit(int index);
        return index < 2 ? 9 : 5;
    endfunction

    int conversion = -1;
    int vin_q      = 0;
    int late_ps    = FAST_PS;
    int label      = -1;
    bit forced     = 1'b0;

    function automatic void schedule(int index);
        int point;
        point = index - WARM_UP;
        if (point < 0 || point >= CASES * STEPS) begin
            vin_q   = 0;
            late_ps = FAST_PS;
            label   = -1;
        end else begin
            vin_q   = case_input(point / STEPS);
            late_ps = FIRST_PS + STEP_PS * (point % STEPS);
            label   = point;
        end
    endfunction

    // --------------------------------------------------------------------------
    // Comparator stand-in
    // --------------------------------------------------------------------------

    // It resolves the residue left by the DAC as UP and DN really drive it, so
    // a bit recorded one way and applied the other shows in the code. The first
    // late decision of a conversion first shows its opposite, as an SR latch
    // holding the other value; a later one starts from the latch as it is.
    function automatic int residue_q();
        int applied;
        applied = 0;
        for (int bit_index = 0; bit_index < 9; bit_index++)
            applied += (int'(up[bit_index]) - int'(dn[bit_index])) * (4 << bit_index);
        return vin_q - applied;
    endfunction

    always @(negedge cmp_clk) begin
        int   residue;
        logic decision;
        residue  = residue_q();
        decision = residue > 0;
        if (!cal_done) begin
            #(FAST_PS) cmp = 1'b1;
        end else if (sample) begin
            // held in reset while the switches track
        end else if (residue >= -1 && residue <= 1) begin
            if (!forced) begin
                cmp    = !decision;
                forced = 1'b1;
            end
            #(late_ps) cmp = decision;
        end else begin
            #(FAST_PS) cmp = decision;
        end
    end

    // --------------------------------------------------------------------------
    // Pulses on UP and DN
    // --------------------------------------------------------------------------

    // From CAL_DONE on, every pulse at a DAC pin is printed with its bit, the
    // conversion in which it rose, the clock edges since SAMPLE fell in that
    // conversion, and its width; each conversion's code is printed too, and
    // interface.py judges every pulse against the bit of that code. A pin that
    // is high when CAL_DONE rises counts from there.
    int edges_in = 0;

    always @(posedge clk) edges_in++;

    // The 18 DAC pins, UP first, each watched by the same block.
    wire [17:0] dac_pins = {dn, up};

    for (genvar p = 0; p < 18; p++) begin : pin_watch
        localparam logic [15:0] NAME = p < 9 ? "up" : "dn";
        localparam int    BIT  = p % 9;
        longint rose = -1;
        int     rose_conversion, rose_edge;

        always @(posedge cal_done)
            if (dac_pins[p] === 1'b1) begin rose = $time; rose_conversion = conversion; rose_edge = edges_in; end
        always @(posedge dac_pins[p]) if (cal_done) begin
            rose = $time; rose_conversion = conversion; rose_edge = edges_in;
        end
        always @(negedge dac_pins[p]) if (cal_done && rose >= 0) begin
            $display("pulse %s bit %0d conversion %0d edge %0d start %0d width %0d", NAME, BIT, rose_conversion,
                     rose_edge, rose, $time - rose);
            rose = -1;
        end
    end

    // --------------------------------------------------------------------------
    // Conversions
    // --------------------------------------------------------------------------

    always @(negedge sample) if (cal_done) begin
        conversion++;
        edges_in = 0;
        forced = 1'b0;
        schedule(conversion);
    end

    always @(posedge dvalid) begin
        #(PERIOD_PS / 4);
        if (conversion >= 0)
            $display("conversion %0d code %0d", conversion, dout);
        if (label >= 0)
            $display("point %0d bit %0d input %0d late %0d code %0d", label, case_bit(label / STEPS),
                     vin_q, late_ps, dout);
        if (conversion >= WARM_UP + CASES * STEPS) begin
            $display("sweep done");
            $finish;
        end
    end

    initial begin
        #(5 * PERIOD_PS + PERIOD_PS / 4) rst_n = 1'b1;
        #((WARM_UP + CASES * STEPS + 8) * 16 * PERIOD_PS + 200 * PERIOD_PS);
        $display("sweep timed out after %0d conversions", conversion);
        $finish;
    end

endmodule
