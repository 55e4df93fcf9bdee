// decoder_ref: reference model of the decoder's truth table, for the bench
// logic/decoder_tb.sv. It is written from the level coding of the architecture
// ("Level coding"), level by level, and shares no expression with rtl/decoder.sv:
//   level 0       every shunt branch s_1..s_6 and the off switch on, no trim cell;
//   level N 1..6  branches s_N..s_6 on;
//   level 7       no branch on;
//   level N 2..7  trim cell N carries trimN, every other trim cell is off;
//   level 0, 1    no trim cell on (level 1 is the reference).
// Line t[k] drives branch s_k (k = 1..6) and t[0] the off switch; trim cell N bit b
// is bus bit (N-2)*4 + b.

`timescale 1ps / 1ps

package decoder_ref_pkg;

    typedef logic [7:2][3:0] trim_set_t;    // trim[N] = trimN, N = 2..7

    typedef struct packed {
        logic [23:0] g;
        logic [6:0]  t;
    } lines_t;

    function automatic lines_t ref_lines(input int level, input trim_set_t trim);
        logic [6:0]  t;
        logic [23:0] g;
        logic [3:0]  own;
        t = '0;
        g = '0;
        if (level == 0) begin
            t = '1;                         // off switch and every branch
        end else begin
            for (int s = level; s <= 6; s++)
                t[s] = 1'b1;                // branches s_N..s_6
        end
        if (level >= 2) begin
            own = trim[level];
            for (int b = 0; b < 4; b++)
                g[(level - 2) * 4 + b] = own[b];   // the active level's cell only
        end
        return {g, t};
    endfunction

endpackage
