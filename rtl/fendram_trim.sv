// fendram production trim

// The trim runs at 1.62 V and 85 C. Steps of 3,200 cycles (64 us) and 7 code bits put the
// shortest retention under the trim's traffic, 1.41 ms for an ff part at 1.62 V, 22 steps up the
// range, and leave the longest, 4.21 ms for an ff part at 1.98 V, 61 steps below the top code
// (retention_traffic_us of signoff sim of the model bench at tt, ff and fs, 85 C, with vdd=1.62
// as well, on commit e1848d1; fs at 1.62 V gives 3.14 ms and tt at 1.8 V 4.02 ms).
module fendram_trim #(
    parameter int CODE_BITS   = 7,
    parameter int STEP_CYCLES = 3200
) (
    input  logic                 clk,
    input  logic                 rst_n,

    input  logic                 start,
    output logic                 busy,
    output logic                 valid,
    output logic                 fail,
    output logic                 saturated,
    output logic [CODE_BITS-1:0] code,

    input  logic                 host_en,
    input  logic                 host_we,
    input  logic                 host_ref,
    input  logic [3:0]           host_a,
    input  logic [15:0]          host_d,
    output logic [15:0]          host_q,

    output logic                 mem_en,
    output logic                 mem_we,
    output logic                 mem_ref,
    output logic [3:0]           mem_a,
    output logic [15:0]          mem_d,
    input  logic [15:0]          mem_q
);

    localparam int STEP_BITS  = STEP_CYCLES > 1 ? $clog2(STEP_CYCLES) : 1;
    localparam int INDEX_BITS = CODE_BITS > 1 ? $clog2(CODE_BITS) : 1;
    localparam logic [CODE_BITS-1:0] TOP_CODE = {CODE_BITS{1'b1}};
    localparam logic [CODE_BITS-1:0] ONE = 1;
    localparam logic [STEP_BITS-1:0] LAST_CYCLE = STEP_BITS'(STEP_CYCLES - 1);

    typedef enum logic [2:0] {
        IDLE,
        WRITE,
        WAIT,
        READ_TRAFFIC,
        READ_QUIET,
        REFRESH,
        READ_ALL,
        DRAIN
    } state_t;

    state_t                state;
    logic [2:0]            pass;
    logic [3:0]            row;
    logic [CODE_BITS-1:0]  steps_left;
    logic [STEP_BITS-1:0]  cycles_left;
    logic [CODE_BITS-1:0]  best;
    logic [INDEX_BITS-1:0] bit_index;
    logic                  error;

    logic        trim_en, trim_we, trim_ref;
    logic [3:0]  trim_a;
    logic [15:0] trim_d;

    logic        check_issued, check_due;
    logic [15:0] expect_issued, expect_due;

    // Pass bits select the traffic half, the pattern and the sacrificial pair (words 0 and 8, or
    // 7 and 15).
    logic       traffic_half, inverse, late_pair;
    logic [3:0] traffic_sacrificial, quiet_sacrificial;
    assign traffic_half        = pass[0];
    assign inverse             = pass[1];
    assign late_pair           = pass[2];
    assign traffic_sacrificial = {traffic_half, {3{late_pair}}};
    assign quiet_sacrificial   = {~traffic_half, {3{late_pair}}};

    // binary search: the next bit down on top of the longest code passed so far
    logic [CODE_BITS-1:0] trial;
    assign trial = best | (ONE << bit_index);

    // checkerboard by word
    function automatic logic [15:0] pattern(input logic [3:0] word, input logic invert);
        pattern = (word[0] ^ invert) ? 16'hAAAA : 16'h5555;
    endfunction

    // addresses of the read phases
    logic [3:0] traffic_word, quiet_word;
    assign traffic_word = {traffic_half, row[2:0]};
    assign quiet_word   = {~traffic_half, row[2:0]};

    // Q of a read is compared two edges after its command is registered: the macro takes the
    // command at the next edge and holds Q from then on.
    logic mismatch;
    assign mismatch = check_due && (mem_q != expect_due);

    logic trial_failed, last_index;
    logic [CODE_BITS-1:0] longest;
    assign trial_failed = error || mismatch;
    assign last_index   = bit_index == '0;
    assign longest      = trial_failed ? best : trial;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            busy          <= 1'b0;
            valid         <= 1'b0;
            fail          <= 1'b0;
            saturated     <= 1'b0;
            code          <= '0;
            pass          <= '0;
            row           <= '0;
            steps_left    <= '0;
            cycles_left   <= '0;
            best          <= '0;
            bit_index     <= '0;
            error         <= 1'b0;
            trim_en       <= 1'b0;
            trim_we       <= 1'b0;
            trim_ref      <= 1'b0;
            trim_a        <= '0;
            trim_d        <= '0;
            check_issued  <= 1'b0;
            check_due     <= 1'b0;
            expect_issued <= '0;
            expect_due    <= '0;
        end else begin
            check_due  <= check_issued;
            expect_due <= expect_issued;
            if (mismatch)
                error <= 1'b1;

            case (state)
                IDLE: begin
                    if (start) begin
                        busy      <= 1'b1;
                        valid     <= 1'b0;
                        fail      <= 1'b0;
                        saturated <= 1'b0;
                        code      <= '0;
                        best      <= '0;
                        bit_index <= INDEX_BITS'(CODE_BITS - 1);
                        pass      <= '0;
                        row       <= '0;
                        error     <= 1'b0;
                        state     <= WRITE;
                    end
                end

                // write the pattern to all 16 words
                WRITE: begin
                    trim_en      <= 1'b1;
                    trim_we      <= 1'b1;
                    trim_ref     <= 1'b0;
                    check_issued <= 1'b0;
                    trim_a       <= row;
                    trim_d       <= pattern(row, inverse);
                    row          <= row + 4'd1;
                    if (row == 4'd15) begin
                        steps_left  <= trial;
                        cycles_left <= LAST_CYCLE;
                        if (trial == '0)
                            state <= READ_TRAFFIC;
                        else
                            state <= WAIT;
                    end
                end

                // write zeros to the traffic half's sacrificial word every cycle
                WAIT: begin
                    trim_a <= traffic_sacrificial;
                    trim_d <= '0;
                    if (cycles_left != '0) begin
                        cycles_left <= cycles_left - 1'b1;
                    end else if (steps_left != ONE) begin
                        steps_left  <= steps_left - 1'b1;
                        cycles_left <= LAST_CYCLE;
                    end else begin
                        state <= READ_TRAFFIC;
                    end
                end

                // read the traffic half against the dummy row that the traffic kept fresh
                READ_TRAFFIC: begin
                    trim_en       <= traffic_word != traffic_sacrificial;
                    trim_we       <= 1'b0;
                    check_issued  <= traffic_word != traffic_sacrificial;
                    trim_a        <= traffic_word;
                    expect_issued <= pattern(traffic_word, inverse);
                    row           <= row + 4'd1;
                    if (row[2:0] == 3'd7) begin
                        row   <= '0;
                        state <= READ_QUIET;
                    end
                end

                // read the quiet half against a dummy row as old as its data
                READ_QUIET: begin
                    trim_en       <= quiet_word != quiet_sacrificial;
                    check_issued  <= quiet_word != quiet_sacrificial;
                    trim_a        <= quiet_word;
                    expect_issued <= pattern(quiet_word, inverse);
                    row           <= row + 4'd1;
                    if (row[2:0] == 3'd7) begin
                        row   <= '0;
                        state <= REFRESH;
                    end
                end

                // Refresh both sacrificial words, which rewrites both dummy rows. The quiet one is
                // read here for the first time, and a bit that it lost is written back lost.
                REFRESH: begin
                    trim_en      <= 1'b1;
                    trim_ref     <= 1'b1;
                    check_issued <= 1'b1;
                    if (row[0] == 1'b0) begin
                        trim_a        <= traffic_sacrificial;
                        expect_issued <= '0;
                        row           <= 4'd1;
                    end else begin
                        trim_a        <= quiet_sacrificial;
                        expect_issued <= pattern(quiet_sacrificial, inverse);
                        row           <= '0;
                        state         <= READ_ALL;
                    end
                end

                // read the other 14 words against fresh dummy rows
                READ_ALL: begin
                    trim_en       <= row[2:0] != {3{late_pair}};
                    trim_ref      <= 1'b0;
                    check_issued  <= row[2:0] != {3{late_pair}};
                    trim_a        <= row;
                    expect_issued <= pattern(row, inverse);
                    row           <= row + 4'd1;
                    if (row == 4'd15) begin
                        row   <= '0;
                        state <= DRAIN;
                    end
                end

                // wait for the last Q, then close the pass or the trial
                DRAIN: begin
                    trim_en      <= 1'b0;
                    check_issued <= 1'b0;
                    row          <= row + 4'd1;
                    if (row[0] == 1'b1) begin
                        row <= '0;
                        if (!trial_failed && pass != 3'd7) begin
                            pass  <= pass + 3'd1;
                            state <= WRITE;
                        end else if (!last_index) begin
                            best      <= longest;
                            bit_index <= bit_index - 1'b1;
                            pass      <= '0;
                            error     <= 1'b0;
                            state     <= WRITE;
                        end else begin
                            best  <= longest;
                            busy  <= 1'b0;
                            state <= IDLE;
                            if (longest < CODE_BITS'(2)) begin
                                fail <= 1'b1;
                            end else begin
                                // A part that passes the top code may hold only just over it,
                                // so it stores half the top code too, and says so.
                                valid     <= 1'b1;
                                saturated <= longest == TOP_CODE;
                                code      <= longest >> 1;
                            end
                        end
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    fendram_host_mux host_mux (
        .trim_busy (busy),
        .trim_en   (trim_en),
        .trim_we   (trim_we),
        .trim_ref  (trim_ref),
        .trim_a    (trim_a),
        .trim_d    (trim_d),
        .host_en   (host_en),
        .host_we   (host_we),
        .host_ref  (host_ref),
        .host_a    (host_a),
        .host_d    (host_d),
        .host_q    (host_q),
        .mem_en    (mem_en),
        .mem_we    (mem_we),
        .mem_ref   (mem_ref),
        .mem_a     (mem_a),
        .mem_d     (mem_d),
        .mem_q     (mem_q)
    );

endmodule
