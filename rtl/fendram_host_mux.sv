// fendram host mux

module fendram_host_mux (
    input  logic        trim_busy,

    input  logic        trim_en,
    input  logic        trim_we,
    input  logic        trim_ref,
    input  logic [3:0]  trim_a,
    input  logic [15:0] trim_d,

    input  logic        host_en,
    input  logic        host_we,
    input  logic        host_ref,
    input  logic [3:0]  host_a,
    input  logic [15:0] host_d,
    output logic [15:0] host_q,

    output logic        mem_en,
    output logic        mem_we,
    output logic        mem_ref,
    output logic [3:0]  mem_a,
    output logic [15:0] mem_d,
    input  logic [15:0] mem_q
);

    // trim owns the ports while it runs
    assign mem_en  = trim_busy ? trim_en  : host_en;
    assign mem_we  = trim_busy ? trim_we  : host_we;
    assign mem_ref = trim_busy ? trim_ref : host_ref;
    assign mem_a   = trim_busy ? trim_a   : host_a;
    assign mem_d   = trim_busy ? trim_d   : host_d;

    assign host_q = mem_q;

endmodule
