// decoder_tb: self-checking bench of the decoder (rtl/decoder.sv) against the
// reference model decoder_ref_pkg::ref_lines (logic/decoder_ref.sv).
//
// A model of the two register stages carries the reference model's lines with the
// decoder's latency: the code and trims sampled on a rising edge are on the lines
// after the next rising edge. Inputs change on the falling edge, half a clock from
// the sampling edge, and the lines are compared on every falling edge ("a cycle").
//
// Stimulus, 400 MHz clock:
//   1. reset at time zero, clock and inputs unknown, then reset held over three
//      clocks with unknown inputs;
//   2. every code with every value 0..15 of its own trim (other trims random), and
//      every code with all six trims at each value (an inactive trim must not leak);
//   3. every code-to-code step (64 pairs);
//   4. 20000 random cycles, random code and six random trims every cycle, fixed
//      seed; an asynchronous reset is asserted in mid-stream at seven offsets from
//      a rising edge (0, 1, 300, 700, 1250 (the falling edge), 2000 and 2499 ps),
//      held over two or three falling edges with unknown inputs, and released 400 ps
//      after a falling edge; and four 600 ps reset pulses between two rising edges,
//      which only an asynchronous reset of the input registers passes.
// Checks: on every falling edge, and 10 ps after each reset assertion.
// Figures (printed at the end):
//   failures         cycles (and reset checks) whose 31 lines differ from the model;
//   unknown_outputs  output bits found X or Z at any check, all taken after reset.
// A last line "decoder_tb: end of bench" shows that the bench ran to its end;
// logic/decoder_sim.sh refuses the figures without it. A clock-count watchdog stops
// a bench that never reaches its end.

`timescale 1ps / 1ps

module decoder_tb;
    import decoder_ref_pkg::*;

    localparam int PERIOD     = 2500;   // ps, 400 MHz
    localparam int HALF       = PERIOD / 2;
    localparam int N_RANDOM   = 20000;  // random cycles
    localparam int MAX_CLOCKS = 40000;  // watchdog: about 1.7 times the bench
    localparam int N_SHOW     = 10;     // mismatches printed in detail
    localparam int SEED       = 16800400;

    logic        clk;
    logic        rst_n;
    logic [2:0]  code;
    trim_set_t   trim;
    logic [6:0]  t;
    logic [23:0] g;

    decoder dut (
        .clk   (clk),
        .rst_n (rst_n),
        .code  (code),
        .trim2 (trim[2]),
        .trim3 (trim[3]),
        .trim4 (trim[4]),
        .trim5 (trim[5]),
        .trim6 (trim[6]),
        .trim7 (trim[7]),
        .t     (t),
        .g     (g)
    );

    // Clock: unknown at time zero, low from 200 ps, then 400 MHz.
    initial begin
        clk = 1'bx;
        #200 clk = 1'b0;
        forever #HALF clk = ~clk;
    end

    // ---------------------------------------------------------------- model
    // Six trims at one value (Icarus takes no '{default: ...} pattern).
    function automatic trim_set_t all_trims(input logic [3:0] v);
        trim_set_t r;
        for (int n = 2; n <= 7; n++)
            r[n] = v;
        return r;
    endfunction

    logic [2:0] m_code;      // the model's input register
    trim_set_t  m_trim;
    lines_t     m_out;       // the model's output register
    int         failures        = 0;
    int         unknown_outputs = 0;
    int         checks          = 0;
    int         cycles          = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            m_code = 3'd0;
            m_trim = all_trims(4'b0000);
            m_out  = ref_lines(0, all_trims(4'b0000));
        end else begin
            m_out = ref_lines(int'(m_code), m_trim);
            if ($isunknown(code) || $isunknown(trim)) begin
                failures++;
                $display("decoder_tb: bench error, unknown input sampled at %0t ps", $time);
            end
            m_code = code;
            m_trim = trim;
        end
    end

    // ---------------------------------------------------------------- checks
    task automatic check(input string where);
        lines_t got;
        int     nx;
        got = {g, t};
        nx  = 0;
        for (int i = 0; i < $bits(got); i++)
            if (got[i] === 1'bx || got[i] === 1'bz)
                nx++;
        checks++;
        unknown_outputs += nx;
        if (got !== m_out) begin
            failures++;
            if (failures <= N_SHOW)
                $display("decoder_tb: mismatch at %0t ps (%s): t %b g %h, model t %b g %h",
                         $time, where, t, g, m_out.t, m_out.g);
        end
    endtask

    // One cycle: compare on the falling edge, then drive the next inputs.
    task automatic cycle(input logic [2:0] c, input trim_set_t tr);
        @(negedge clk);
        check("cycle");
        cycles++;
        code = c;
        trim = tr;
    endtask

    int seed = SEED;

    function automatic logic [3:0] rnd4();
        return 4'($unsigned($random(seed)));
    endfunction

    function automatic trim_set_t rnd_trim();
        trim_set_t r;
        for (int n = 2; n <= 7; n++)
            r[n] = rnd4();
        return r;
    endfunction

    // Reset asserted `offset` ps after a rising edge, held for `hold` falling edges
    // with unknown inputs, valid inputs set on the last of them and reset released
    // 400 ps later (850 ps before the next sampling edge).
    task automatic reset_mid_stream(input int offset, input int hold);
        @(posedge clk);
        if (offset > 0)
            #(offset);
        rst_n = 1'b0;
        code  = 'x;
        trim  = all_trims(4'bxxxx);
        #10 check("reset asserted");
        repeat (hold) begin
            @(negedge clk);
            check("reset held");
        end
        code = 3'(rnd4());
        trim = rnd_trim();
        #400 rst_n = 1'b1;
    endtask

    // A short reset pulse between two rising edges, so that no register can take
    // its reset value from the clock: asserted `offset` ps after a rising edge with
    // unknown inputs, valid inputs 550 ps later, released `width` ps after assertion.
    task automatic reset_pulse(input int offset, input int width);
        @(posedge clk);
        #(offset);
        rst_n = 1'b0;
        code  = 'x;
        trim  = all_trims(4'bxxxx);
        #10 check("reset pulse");
        #540;
        code = 3'(rnd4());
        trim = rnd_trim();
        #(width - 550) rst_n = 1'b1;
    endtask

    // ---------------------------------------------------------------- stimulus
    int reset_offsets [7] = '{0, 1, 300, 700, HALF, 2000, PERIOD - 1};

    initial begin
        trim_set_t tr;

        // 1. Reset at time zero: clock and inputs unknown. The assignment is made
        //    in the non-blocking region so that every register sees the edge.
        rst_n <= 1'b0;
        code  = 'x;
        trim  = all_trims(4'bxxxx);
        #100 check("time zero, no clock yet");
        repeat (3) begin
            @(negedge clk);
            check("reset held from time zero");
        end
        code = 3'd0;
        trim = all_trims(4'b0000);
        #400 rst_n = 1'b1;

        // 2. Every code with every trim value.
        for (int l = 0; l < 8; l++) begin
            for (int v = 0; v < 16; v++) begin
                tr = rnd_trim();
                if (l >= 2)
                    tr[l] = 4'(v);
                cycle(3'(l), tr);
            end
            for (int v = 0; v < 16; v++)
                cycle(3'(l), all_trims(4'(v)));
        end

        // 3. Every code-to-code step.
        for (int a = 0; a < 8; a++)
            for (int b = 0; b < 8; b++) begin
                cycle(3'(a), rnd_trim());
                cycle(3'(b), rnd_trim());
            end

        // 4. Random stream with resets in mid-stream.
        for (int i = 0; i < N_RANDOM; i++) begin
            if (i % 2500 == 1250 && i / 2500 < 7)
                reset_mid_stream(reset_offsets[i / 2500], 2 + i / 2500 % 2);
            if (i % 2500 == 600 && i / 2500 < 4)
                reset_pulse(300 + 100 * (i / 2500), 600);
            cycle(3'(rnd4()), rnd_trim());
        end
        repeat (3) cycle(3'(rnd4()), rnd_trim());
        @(negedge clk);
        check("last");

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("decoder_tb: %0d checks over %0d cycles", checks, cycles);
        $display("decoder_tb: end of bench");
        $finish;
    end

    // Watchdog by clock count.
    int clocks = 0;
    always @(posedge clk) begin
        clocks++;
        if (clocks > MAX_CLOCKS) begin
            $display("decoder_tb: watchdog, no end after %0d clocks", MAX_CLOCKS);
            $finish;
        end
    end

endmodule
