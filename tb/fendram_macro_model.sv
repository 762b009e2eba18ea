// fendram behavioural macro

`timescale 1ns/1ps

module fendram_macro_model (
    input  logic        CLK,
    input  logic        EN,
    input  logic        WE,
    input  logic        REF,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    output logic [15:0] Q
);

    // Retention at 85 C in microseconds of a stored 1, with no traffic and under back-to-back
    // writes of 0x0000 in the cell's half (retention_model_us and retention_traffic_us of signoff
    // sim of the model bench at ff with vdd=1.62, fs and tt, 85 C, on commit e1848d1). A stored 0
    // rises only until its write device's leakage balances its junction's, so it never reads
    // wrong there and takes 1 s.
    //
    //   corner          quiet    traffic
    //   ff, 1.62 V       4768       1405
    //   fs, 1.62 V       5015       3139
    //   tt, 1.8 V        9827       4018
    localparam int  CORNER_FF = 0;
    localparam int  CORNER_FS = 1;
    localparam int  CORNER_TT = 2;
    localparam real ZERO_US       = 1.0e6;
    localparam real FF_QUIET_US   = 4768.0;
    localparam real FF_TRAFFIC_US = 1405.0;
    localparam real FS_QUIET_US   = 5015.0;
    localparam real FS_TRAFFIC_US = 3139.0;
    localparam real TT_QUIET_US   = 9827.0;
    localparam real TT_TRAFFIC_US = 4018.0;

    localparam real PERIOD_NS = 20.0;
    localparam logic [15:0] DUMMY_WORD = 16'h5555;

    // Cells by word * 16 + column, dummy cells by half * 16 + column. Each has a quiet and a
    // traffic retention for either stored value.
    logic [15:0] stored [0:15];
    realtime     written_at [0:15];
    realtime     dummy_written_at [0:1];
    real         retention_zero_us [0:255];
    real         retention_one_us [0:255];
    real         traffic_zero_us [0:255];
    real         traffic_one_us [0:255];
    real         dummy_retention_us [0:31];
    real         dummy_traffic_us [0:31];

    // Traffic is counted in cycles whose write pulse holds a WBL low: a 0 written into the
    // column, or an odd column of the far half, which takes the dummy 0. Every write or refresh
    // of a half adds one to its count, and ones_driven counts the cycles that drove a 1 instead,
    // so a write of 0x0000 needs no loop over the columns. Each word and dummy row keeps the
    // counts of its last write. The clear that opens every write pulse lowers every WBL
    // briefly. It is left out for a column driven 1, and the traffic figure holds it for a 0.
    int          half_writes [0:1];
    int          ones_driven [0:31];
    int          ones_changes [0:1];
    int          word_own_writes [0:15];
    int          word_far_writes [0:15];
    int          word_ones [0:255];
    int          word_ones_changes [0:15];
    int          dummy_own_writes [0:1];
    int          dummy_ones [0:31];
    int          dummy_ones_changes [0:1];

    integer unknown_inputs = 0;

    // The output latch powers up in either state. It starts at 0 here so that the reset test
    // judges the trim's own outputs.
    initial Q = '0;

    initial begin
        for (int half = 0; half < 2; half++) begin
            half_writes[half]        = 0;
            ones_changes[half]       = 0;
            dummy_written_at[half]   = 0;
            dummy_own_writes[half]   = 0;
            dummy_ones_changes[half] = -1;
        end
        for (int index = 0; index < 32; index++) begin
            ones_driven[index] = 0;
            dummy_ones[index]  = 0;
        end
        for (int word = 0; word < 16; word++) begin
            stored[word]            = '0;
            written_at[word]        = 0;
            word_own_writes[word]   = 0;
            word_far_writes[word]   = 0;
            word_ones_changes[word] = -1;
        end
        for (int index = 0; index < 256; index++)
            word_ones[index] = 0;
        load_corner(CORNER_FF);
    end

    // retention setup
    task automatic fill_traffic(input real zero_us, input real one_us, input real one_traffic_us);
        for (int index = 0; index < 256; index++) begin
            retention_zero_us[index] = zero_us;
            retention_one_us[index]  = one_us;
            traffic_zero_us[index]   = zero_us;
            traffic_one_us[index]    = one_traffic_us;
        end
        for (int index = 0; index < 32; index++) begin
            dummy_retention_us[index] = DUMMY_WORD[index % 16] ? one_us : zero_us;
            dummy_traffic_us[index]   = DUMMY_WORD[index % 16] ? one_traffic_us : zero_us;
        end
    endtask

    // a part whose retention is the same with and without traffic
    task automatic fill(input real zero_us, input real one_us);
        fill_traffic(zero_us, one_us, one_us);
    endtask

    task automatic load_corner(input int corner);
        case (corner)
            CORNER_TT: fill_traffic(ZERO_US, TT_QUIET_US, TT_TRAFFIC_US);
            CORNER_FS: fill_traffic(ZERO_US, FS_QUIET_US, FS_TRAFFIC_US);
            default:   fill_traffic(ZERO_US, FF_QUIET_US, FF_TRAFFIC_US);
        endcase
    endtask

    task automatic set_cell(input int word, input int column, input real zero_us, input real one_us);
        retention_zero_us[word * 16 + column] = zero_us;
        retention_one_us[word * 16 + column]  = one_us;
        traffic_zero_us[word * 16 + column]   = zero_us;
        traffic_one_us[word * 16 + column]    = one_us;
    endtask

    task automatic set_cell_traffic(input int word, input int column, input real one_us, input real one_traffic_us);
        retention_one_us[word * 16 + column] = one_us;
        traffic_one_us[word * 16 + column]   = one_traffic_us;
    endtask

    task automatic set_dummy(input int half, input int column, input real retention_us);
        dummy_retention_us[half * 16 + column] = retention_us;
        dummy_traffic_us[half * 16 + column]   = retention_us;
    endtask

    task automatic set_dummy_traffic(input int half, input int column, input real retention_us,
                                     input real traffic_us);
        dummy_retention_us[half * 16 + column] = retention_us;
        dummy_traffic_us[half * 16 + column]   = traffic_us;
    endtask

    // Shortest retention of any cell in the state that it is read in. Every data cell holds each
    // value while its half takes traffic, and each dummy row ages under it, so both figures count.
    function automatic real shortest_us();
        real shortest;
        shortest = retention_zero_us[0];
        for (int index = 0; index < 256; index++) begin
            if (retention_zero_us[index] < shortest) shortest = retention_zero_us[index];
            if (retention_one_us[index] < shortest) shortest = retention_one_us[index];
            if (traffic_zero_us[index] < shortest) shortest = traffic_zero_us[index];
            if (traffic_one_us[index] < shortest) shortest = traffic_one_us[index];
        end
        for (int index = 0; index < 32; index++) begin
            if (dummy_retention_us[index] < shortest) shortest = dummy_retention_us[index];
            if (dummy_traffic_us[index] < shortest) shortest = dummy_traffic_us[index];
        end
        return shortest;
    endfunction

    // Share of its retention that a cell has used: its age against the quiet figure, and each
    // cycle of traffic at the difference between the traffic and the quiet rate.
    function automatic bit expired(input realtime age, input longint low_cycles, input real quiet_us,
                                   input real traffic_us);
        real used;
        used = age / (quiet_us * 1000.0)
               + low_cycles * PERIOD_NS * (1.0 / (traffic_us * 1000.0) - 1.0 / (quiet_us * 1000.0));
        return used > 1.0;
    endfunction

    // A dummy 1 that has leaked away leaves the pair's reference at the level of a 0, so both
    // columns read 1, and a risen dummy 0 makes both read 0. The tie of a data cell with the
    // reference is taken as the wrong bit, and a pair that lost both dummies reads inverted.
    function automatic logic [15:0] sense(input logic [3:0] word);
        logic [15:0] value;
        int          half, far_half, index;
        realtime     age, dummy_age;
        longint      low_cycles;
        logic        bit_stored, lost_one, lost_zero;

        half      = word[3];
        far_half  = word[3] ? 0 : 1;
        age       = $realtime - written_at[word];
        dummy_age = $realtime - dummy_written_at[far_half];

        for (int column = 0; column < 16; column++) begin
            index      = word * 16 + column;
            bit_stored = stored[word][column];
            low_cycles = half_writes[half] - word_own_writes[word]
                         - (ones_driven[half * 16 + column] - word_ones[index]);
            if (column % 2 == 1)
                low_cycles += half_writes[far_half] - word_far_writes[word];
            if (bit_stored)
                value[column] = expired(age, low_cycles, retention_one_us[index], traffic_one_us[index])
                                ? 1'b0 : 1'b1;
            else
                value[column] = expired(age, low_cycles, retention_zero_us[index], traffic_zero_us[index])
                                ? 1'b1 : 1'b0;
        end

        // The far dummy row is rewritten by every write of this half, so only writes of its own
        // half hold its WBLs low.
        for (int pair = 0; pair < 8; pair++) begin
            index      = far_half * 16 + 2 * pair;
            low_cycles = half_writes[far_half] - dummy_own_writes[far_half] - (ones_driven[index] - dummy_ones[index]);
            lost_one   = expired(dummy_age, low_cycles, dummy_retention_us[index], dummy_traffic_us[index]);
            index      = index + 1;
            low_cycles = half_writes[far_half] - dummy_own_writes[far_half] - (ones_driven[index] - dummy_ones[index]);
            lost_zero  = expired(dummy_age, low_cycles, dummy_retention_us[index], dummy_traffic_us[index]);
            if (lost_one && !lost_zero)
                value[2 * pair +: 2] = 2'b11;
            else if (lost_zero && !lost_one)
                value[2 * pair +: 2] = 2'b00;
            else if (lost_one && lost_zero)
                value[2 * pair +: 2] = ~value[2 * pair +: 2];
        end
        return value;
    endfunction

    // Count the 1s of a written word, and copy the column counts of its half to the word and those
    // of the far half to the far dummy row where they have changed since their last copies.
    task count_ones(input logic [3:0] word, input logic [15:0] data);
        if (data != '0) begin
            for (int column = 0; column < 16; column++)
                if (data[column]) ones_driven[word[3] * 16 + column]++;
            ones_changes[word[3]]++;
        end
        if (word_ones_changes[word] != ones_changes[word[3]]) begin
            for (int column = 0; column < 16; column++)
                word_ones[word * 16 + column] = ones_driven[word[3] * 16 + column];
            word_ones_changes[word] = ones_changes[word[3]];
        end
        if (dummy_ones_changes[!word[3]] != ones_changes[!word[3]]) begin
            for (int column = 0; column < 16; column++)
                dummy_ones[!word[3] * 16 + column] = ones_driven[!word[3] * 16 + column];
            dummy_ones_changes[!word[3]] = ones_changes[!word[3]];
        end
    endtask

    // inputs are checked only where they change, to keep the long waits cheap
    logic control_unknown, data_unknown;
    assign control_unknown = ^{WE, REF, A} === 1'bx;
    assign data_unknown    = ^D === 1'bx;

    // A run of writes of 0x0000 to one word, as in the trim's waits, only counts its length. The
    // counts that it owes are settled before anything else reads or writes them.
    logic [4:0] streak_word = 5'h10;
    int         streak_writes = 0;

    task settle_streak();
        if (streak_writes != 0) begin
            half_writes[streak_word[3]] += streak_writes;
            word_own_writes[streak_word[3:0]] = half_writes[streak_word[3]];
            streak_writes = 0;
        end
    endtask

    // a write or refresh of a half also rewrites the far half's dummy row
    logic [15:0] written;
    realtime     now;
    always @(posedge CLK) begin
        if (EN === 1'b1 && !control_unknown && !(WE && !REF && data_unknown)) begin
            now = $realtime;
            if (WE && !REF && {1'b0, A} == streak_word && D == '0) begin
                streak_writes++;
            end else begin
                settle_streak();
                if (REF) begin
                    written = sense(A);
                    Q <= written;
                end else begin
                    written = D;
                end

                // count the cycle, and take the counts for the word and the far dummy row
                if (REF || WE) begin
                    half_writes[A[3]]++;
                    if (written != '0 || word_ones_changes[A] != ones_changes[A[3]]
                        || dummy_ones_changes[!A[3]] != ones_changes[!A[3]])
                        count_ones(A, written);
                    word_own_writes[A]      = half_writes[A[3]];
                    word_far_writes[A]      = half_writes[!A[3]];
                    dummy_own_writes[!A[3]] = half_writes[!A[3]];
                end else begin
                    Q <= sense(A);
                end
                streak_word = (WE && !REF && written == '0) ? {1'b0, A} : 5'h10;
            end
            if (REF || WE) begin
                stored[A]               = written;
                written_at[A]           = now;
                dummy_written_at[~A[3]] = now;
            end
        end else if (EN !== 1'b0) begin
            unknown_inputs++;
        end
    end

endmodule
