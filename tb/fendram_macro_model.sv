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

    // Retention at 85 C in microseconds, for each corner and stored value, under back-to-back
    // writes of 0x0000 in the cell's half. The figures are the model bench's (signoff sim of the
    // model bench at tt and ff, 85 C, on commit 1bee515: retention_traffic_us). A stored 0 never
    // reads wrong there, because it rises only until its write device's leakage balances its
    // junction's, about 80 mV above VSS, so it takes 1 s here.
    //
    //   corner   stored 0   stored 1
    //   ff         (none)     5269
    //   tt         (none)     4471
    localparam int  CORNER_FF = 0;
    localparam int  CORNER_TT = 1;
    localparam real FF_ZERO_US = 1.0e6;
    localparam real FF_ONE_US  = 5269.0;
    localparam real TT_ZERO_US = 1.0e6;
    localparam real TT_ONE_US  = 4471.0;

    localparam logic [15:0] DUMMY_WORD = 16'h5555;

    // cells by word * 16 + column, dummy cells by half * 16 + column
    logic [15:0] stored [0:15];
    realtime     written_at [0:15];
    realtime     dummy_written_at [0:1];
    real         retention_zero_us [0:255];
    real         retention_one_us [0:255];
    real         dummy_retention_us [0:31];

    integer unknown_inputs = 0;

    // The output latch powers up in either state. It starts at 0 here so that the reset test
    // judges the trim's own outputs.
    initial Q = '0;

    initial begin
        for (int word = 0; word < 16; word++) begin
            stored[word]     = '0;
            written_at[word] = 0;
        end
        dummy_written_at[0] = 0;
        dummy_written_at[1] = 0;
        fill(FF_ZERO_US, FF_ONE_US);
    end

    // retention setup
    task automatic fill(input real zero_us, input real one_us);
        for (int index = 0; index < 256; index++) begin
            retention_zero_us[index] = zero_us;
            retention_one_us[index]  = one_us;
        end
        for (int index = 0; index < 32; index++)
            dummy_retention_us[index] = DUMMY_WORD[index % 16] ? one_us : zero_us;
    endtask

    task automatic load_corner(input int corner);
        if (corner == CORNER_TT)
            fill(TT_ZERO_US, TT_ONE_US);
        else
            fill(FF_ZERO_US, FF_ONE_US);
    endtask

    task automatic set_cell(input int word, input int column, input real zero_us, input real one_us);
        retention_zero_us[word * 16 + column] = zero_us;
        retention_one_us[word * 16 + column]  = one_us;
    endtask

    task automatic set_dummy(input int half, input int column, input real retention_us);
        dummy_retention_us[half * 16 + column] = retention_us;
    endtask

    // shortest retention of any cell in the state that it is read in
    function automatic real shortest_us();
        real shortest;
        shortest = retention_zero_us[0];
        for (int index = 0; index < 256; index++) begin
            if (retention_zero_us[index] < shortest) shortest = retention_zero_us[index];
            if (retention_one_us[index] < shortest) shortest = retention_one_us[index];
        end
        for (int index = 0; index < 32; index++)
            if (dummy_retention_us[index] < shortest) shortest = dummy_retention_us[index];
        return shortest;
    endfunction

    // A dummy 1 that has leaked away leaves the pair's reference at the level of a 0, so both
    // columns read 1, and a risen dummy 0 makes both read 0. The tie of a data cell with the
    // reference is taken as the wrong bit, and a pair that lost both dummies reads inverted.
    function automatic logic [15:0] sense(input logic [3:0] word);
        logic [15:0] value;
        int          far_half;
        realtime     age, dummy_age;
        logic        bit_stored, lost_one, lost_zero;
        real         limit_us;

        far_half  = word[3] ? 0 : 1;
        age       = $realtime - written_at[word];
        dummy_age = $realtime - dummy_written_at[far_half];

        for (int column = 0; column < 16; column++) begin
            bit_stored = stored[word][column];
            limit_us = bit_stored ? retention_one_us[word * 16 + column]
                                  : retention_zero_us[word * 16 + column];
            value[column] = age > limit_us * 1000.0 ? ~bit_stored : bit_stored;
        end

        for (int pair = 0; pair < 8; pair++) begin
            lost_one  = dummy_age > dummy_retention_us[far_half * 16 + 2 * pair] * 1000.0;
            lost_zero = dummy_age > dummy_retention_us[far_half * 16 + 2 * pair + 1] * 1000.0;
            if (lost_one && !lost_zero)
                value[2 * pair +: 2] = 2'b11;
            else if (lost_zero && !lost_one)
                value[2 * pair +: 2] = 2'b00;
            else if (lost_one && lost_zero)
                value[2 * pair +: 2] = ~value[2 * pair +: 2];
        end
        return value;
    endfunction

    // inputs are checked only where they change, to keep the long waits cheap
    logic control_unknown, data_unknown;
    assign control_unknown = ^{WE, REF, A} === 1'bx;
    assign data_unknown    = ^D === 1'bx;

    // a write or refresh of a half also rewrites the far half's dummy row
    logic [15:0] refreshed;
    realtime     now;
    always @(posedge CLK) begin
        if (EN === 1'b1 && !control_unknown && !(WE && !REF && data_unknown)) begin
            now = $realtime;
            if (REF) begin
                refreshed = sense(A);
                Q <= refreshed;
                stored[A]               = refreshed;
                written_at[A]           = now;
                dummy_written_at[~A[3]] = now;
            end else if (WE) begin
                stored[A]               = D;
                written_at[A]           = now;
                dummy_written_at[~A[3]] = now;
            end else begin
                Q <= sense(A);
            end
        end else if (EN !== 1'b0) begin
            unknown_inputs++;
        end
    end

endmodule
