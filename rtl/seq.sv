// Test-mode sequencer of the track-and-hold. A rising edge on test, taken through a two-flop
// synchroniser, makes the next three samples ground, the reference and the input, and valid marks the
// hold of each of them, while test edges that come during a sequence are dropped. Every flop runs on the
// falling clk, the start of hold, so the selects never change while p1 is high.
module seq (
    input  logic clk,
    input  logic rst_n,
    input  logic test,
    output logic sel_in,
    output logic sel_gnd,
    output logic sel_ref,
    output logic valid
);

    // Each select is a bit of the state, so no decoding can glitch it. The fourth bit tells the input
    // sample of a sequence from normal mode.
    typedef enum logic [3:0] {
        NORMAL = 4'b0001,
        GROUND = 4'b0010,
        REFERENCE = 4'b0100,
        INPUT = 4'b1001
    } state_t;

    (* fsm_encoding = "none" *) state_t state;

    logic [1:0] reset_sync;
    logic reset_n;
    logic [1:0] test_sync;
    logic test_seen;
    logic start;
    logic busy;
    logic busy_before;

    // reset release
    // rst_n clears every flop at once through reset_n. The release comes from the second falling clk after
    // rst_n rises and is timed from it like any other flop output.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // test synchroniser and edge
    // The synchroniser comes out of reset as if test were high, so a test already high at the release
    // starts nothing and only a later rise counts.
    // An edge needs two falling clks to pass the synchroniser. test_seen is held high while a sequence
    // runs and for one period after, so an edge that came before valid fell is dropped even if it only
    // leaves the synchroniser afterwards.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) begin
            test_sync <= 2'b11;
            test_seen <= 1'b1;
            busy_before <= 1'b0;
        end else begin
            test_sync <= {test_sync[0], test};
            test_seen <= test_sync[1] || busy || busy_before;
            busy_before <= busy;
        end

    assign busy = state != NORMAL || valid;
    assign start = test_sync[1] && !test_seen;

    // sample sequence
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n)
            state <= NORMAL;
        else
            case (state)
                NORMAL: if (start) state <= GROUND;
                GROUND: state <= REFERENCE;
                REFERENCE: state <= INPUT;
                default: state <= NORMAL;
            endcase

    // A select set now decides the sample of the next track, which is held in the hold after it, so
    // valid follows the state one period late.
    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n)
            valid <= 1'b0;
        else
            valid <= state != NORMAL;

    assign sel_in = state[0];
    assign sel_gnd = state[1];
    assign sel_ref = state[2];

endmodule
