// Stand-in trim controller for the flow, to be replaced by the production RTL

module fendram_trim #(
    parameter int CODE_BITS = 7,
    parameter int STEP_CYCLES = 800
) (
    input  logic                 clk,
    input  logic                 rst_n,
    input  logic                 start,
    output logic                 busy,
    output logic                 valid,
    output logic                 fail,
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

    localparam logic [CODE_BITS-1:0] TOP_CODE = '1;

    typedef enum logic [2:0] {IDLE, WRITE, WAIT, READ, CHECK, DONE} state_t;

    state_t               state;
    logic [CODE_BITS-1:0] trial;
    logic [CODE_BITS-1:0] found;
    logic [CODE_BITS-1:0] probe;
    logic [9:0]           step_count;
    logic [19:0]          wait_count;
    logic [3:0]           row;
    logic                 checking;
    logic [2:0]           checked_row;
    logic                 passed;
    logic                 far_half;

    logic                 trim_en;
    logic                 trim_we;
    logic                 trim_ref;
    logic [3:0]           trim_a;
    logic [15:0]          trim_d;

    function automatic logic [15:0] pattern(input logic odd);
        return odd ? 16'h5555 : 16'hAAAA;
    endfunction

    // Search controller
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state       <= IDLE;
            trial       <= '0;
            found       <= '0;
            probe       <= '0;
            step_count  <= '0;
            wait_count  <= '0;
            row         <= '0;
            checking    <= 1'b0;
            checked_row <= '0;
            passed      <= 1'b0;
            far_half    <= 1'b0;
            valid       <= 1'b0;
            fail        <= 1'b0;
            code        <= '0;
        end else begin
            checking    <= state == READ;
            checked_row <= row[2:0];

            case (state)
                IDLE: if (start) begin
                    valid <= 1'b0;
                    fail  <= 1'b0;
                    found <= '0;
                    probe <= 1'b1 << (CODE_BITS - 1);
                    trial <= 1'b1 << (CODE_BITS - 1);
                    row   <= '0;
                    state <= WRITE;
                end

                WRITE: begin
                    row <= row + 1'b1;
                    if (row == 4'd15) begin
                        step_count <= '0;
                        wait_count <= 20'(trial) * 20'(STEP_CYCLES);
                        far_half   <= 1'b0;
                        state      <= WAIT;
                    end
                end

                WAIT: begin
                    if (wait_count == '0) begin
                        row    <= '0;
                        passed <= 1'b1;
                        state  <= READ;
                    end else begin
                        wait_count <= wait_count - 1'b1;
                        if (step_count == 10'(STEP_CYCLES - 1)) begin
                            step_count <= '0;
                            far_half   <= !far_half;
                        end else begin
                            step_count <= step_count + 1'b1;
                        end
                    end
                end

                READ: begin
                    row <= row + 1'b1;
                    if (row == 4'd15) state <= CHECK;
                end

                CHECK: begin
                    if (passed) found <= trial;
                    probe <= probe >> 1;
                    trial <= (passed ? trial : found) | (probe >> 1);
                    row   <= '0;
                    state <= probe[0] ? DONE : WRITE;
                end

                DONE: begin
                    if (found < 2) begin
                        fail <= 1'b1;
                    end else begin
                        valid <= 1'b1;
                        code  <= (found == TOP_CODE) ? TOP_CODE : found >> 1;
                    end
                    state <= IDLE;
                end

                default: state <= IDLE;
            endcase

            // Compare rows one cycle after their read, skipping the sacrificial rows
            if (checking && checked_row != 3'd0 && mem_q != pattern(checked_row[0])) passed <= 1'b0;
        end
    end

    // Trim operations
    always_comb begin
        trim_en  = 1'b0;
        trim_we  = 1'b0;
        trim_ref = 1'b0;
        trim_a   = row;
        trim_d   = pattern(row[0]);
        case (state)
            WRITE: begin
                trim_en = 1'b1;
                trim_we = 1'b1;
            end
            WAIT: begin
                trim_en = 1'b1;
                trim_we = 1'b1;
                trim_a  = {far_half, 3'd0};
                trim_d  = '0;
            end
            READ: begin
                trim_en  = 1'b1;
                trim_ref = row[2:0] == 3'd0;
            end
            default: ;
        endcase
    end

    // Host mux
    assign busy    = state != IDLE;
    assign mem_en  = busy ? trim_en : host_en;
    assign mem_we  = busy ? trim_we : host_we;
    assign mem_ref = busy ? trim_ref : host_ref;
    assign mem_a   = busy ? trim_a : host_a;
    assign mem_d   = busy ? trim_d : host_d;
    assign host_q  = mem_q;

endmodule
