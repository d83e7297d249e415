// Sequencer driving the real-number model, one case of tests/cases/seq.cases a run
`timescale 1ns / 1ps

module seq_tb;

    localparam real PERIOD = 1000.0;
    localparam real BEFORE_EDGE = 2.0;
    localparam real VDD = 1.8;
    localparam real VREF = 1.65;
    localparam int FIRST_JUDGED_SAMPLE = 4;

    // The model may carry any offset, gain error and noise that the specification allows: 50 mV offset
    // at the input (16.7 mV at the output), 1 % gain error on at most 1.65 / 3 V (5.5 mV) and six times
    // the 500 uV rms input noise (1.0 mV at the output) add up to 23.2 mV. The three lines lie at least
    // 0.4 / 3 V apart at the output in every case, so a wrong line cannot pass.
    localparam real TOLERANCE = 0.025;

    typedef enum logic [2:0] {
        PICK_IN = 3'b001,
        PICK_GND = 3'b010,
        PICK_REF = 3'b100
    } pick_t;

    logic clk = 1'b1;
    logic rst_n;
    logic test = 1'b0;
    logic sel_in, sel_gnd, sel_ref, valid;
    real vin = 2.9;
    real vref = VREF;
    real vcm = VDD / 2;
    real vout;

    seq sequencer (
        .clk(clk), .rst_n(rst_n), .test(test),
        .sel_in(sel_in), .sel_gnd(sel_gnd), .sel_ref(sel_ref), .valid(valid)
    );

    track_hold macro (
        .vin(vin), .vref(vref), .vcm(vcm), .clk(clk),
        .sel_in(sel_in), .sel_gnd(sel_gnd), .sel_ref(sel_ref), .vout(vout)
    );

    string case_name = "unnamed";
    int expected_sequences = -1;
    int checks = 0;
    int failures = 0;
    int sequences = 0;
    bit armed = 1'b0;

    real last_fall = -1.0;
    real last_rise = -1.0;
    real last_reset = -1.0;
    real last_test_rise = -1.0e12;
    event adc_sample;

    function automatic real periods(real at);
        return at / PERIOD;
    endfunction

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) begin
            failures++;
            $display("FAIL %s at %0.3f periods: %s", case_name, periods($realtime), what);
        end
    endtask

    function automatic real line(input pick_t pick);
        case (pick)
            PICK_GND: return 0.0;
            PICK_REF: return vref;
            default: return vin;
        endcase
    endfunction

    function automatic string line_name(input pick_t pick);
        case (pick)
            PICK_GND: return "ground";
            PICK_REF: return "reference";
            PICK_IN: return "input";
            default: return "no line";
        endcase
    endfunction

    real worst_error = 0.0;

    function automatic bit near_line(input real held, input real level);
        real error;
        error = held - (vcm + (level - vref) / 3);
        if (error > worst_error || -error > worst_error)
            worst_error = error < 0.0 ? -error : error;
        return error >= -TOLERANCE && error <= TOLERANCE;
    endfunction

    function automatic bit one_hot(input logic [2:0] selects);
        return $countones(selects) == 1 && !$isunknown(selects);
    endfunction

    // clock, 1 MS/s, track while high
    // The ADC's sampling instant is judged 2 ns before the rising clk, where vout is held.
    initial forever begin
        #(PERIOD / 2) clk = 1'b0;
        last_fall = $realtime;
        #(PERIOD / 2 - BEFORE_EDGE) -> adc_sample;
        #(BEFORE_EDGE) clk = 1'b1;
        last_rise = $realtime;
    end

    // stimulus
    initial begin : stimulus
        string path;
        string signal;
        real at;
        real value;
        int fd;

        void'($value$plusargs("case=%s", case_name));
        if (!$value$plusargs("sequences=%d", expected_sequences) || !$value$plusargs("stim=%s", path))
            $fatal(1, "seq_tb needs +stim=FILE and +sequences=N");
        fd = $fopen(path, "r");
        if (fd == 0)
            $fatal(1, "seq_tb cannot open %s", path);

        while ($fscanf(fd, "%f %s %f", at, signal, value) == 3) begin
            if (at * PERIOD > $realtime)
                #(at * PERIOD - $realtime);
            if (signal == "test")
                test = value != 0.0;
            else if (signal == "rst_n")
                rst_n = value != 0.0;
            else if (signal == "vin")
                vin = value;
            else if (signal == "end") begin
                check(sequences == expected_sequences,
                      $sformatf("%0d complete sequences, %0d expected", sequences, expected_sequences));
                $display("case %s: largest held error %0.3f mV against %0.1f mV", case_name,
                         1.0e3 * worst_error, 1.0e3 * TOLERANCE);
                $display("case %s: %0d checks, %0d failed, %0d sequences", case_name, checks, failures, sequences);
                $finish;
            end else
                $fatal(1, "seq_tb: unknown signal %s in %s", signal, path);
        end
        $fatal(1, "seq_tb: %s has no end line", path);
    end

    // event times
    always @(negedge rst_n) begin
        last_reset = $realtime;
        armed = 1'b1;
    end

    always @(posedge test)
        last_test_rise = $realtime;

    // selects and valid move only at the start of hold
    // The asynchronous reset may also move them in track. cgen's latches are closed then, so the enables
    // follow only at the next p2.
    logic [2:0] selects_before = 3'bxxx;

    always @(sel_in or sel_gnd or sel_ref) begin
        if (armed) begin
            check($realtime == last_fall || $realtime == last_reset,
                  "a select changed at neither a falling clk nor a reset");
            if ($realtime == last_reset && clk && !$isunknown(selects_before))
                $display("note %s at %0.3f periods: the reset moved the selects in track", case_name,
                         periods($realtime));
        end
        selects_before = {sel_ref, sel_gnd, sel_in};
    end

    always @(valid)
        if (armed)
            check($realtime == last_fall || $realtime == last_reset,
                  "valid changed at neither a falling clk nor a reset");

    // selects one-hot after every change and at every clk edge
    always @(sel_in or sel_gnd or sel_ref or clk)
        if (armed) begin
            #0.001;
            check(one_hot({sel_ref, sel_gnd, sel_in}),
                  $sformatf("selects not one-hot: in %b gnd %b ref %b", sel_in, sel_gnd, sel_ref));
        end

    // a sequence starts within four periods of a test rise
    always @(posedge sel_gnd)
        if (armed && rst_n)
            check(last_test_rise > last_reset && $realtime - last_test_rise >= PERIOD
                  && $realtime - last_test_rise <= 4 * PERIOD,
                  $sformatf("ground selected %0.3f periods after the last test rise",
                            periods($realtime - last_test_rise)));

    // the macro's select latches move only while its p2 is high
    // cgen's latches open a few ns after the falling clk and close a few ns after the rising clk, so a select
    // set just inside hold waits for p2, and one moved by a reset just after the rising clk still passes.
    always @(macro.latch_in or macro.latch_gnd or macro.latch_ref)
        if (armed)
            check(clk ? $realtime - last_rise <= macro.P2_FALL + 0.001
                      : $realtime - last_fall >= macro.P2_RISE - 0.001,
                  $sformatf("the latched selects moved %0.3f ns after the %s clk, outside p2",
                            $realtime - (clk ? last_rise : last_fall), clk ? "rising" : "falling"));

    // selects as the latches close, when p2 falls after the rising clk
    pick_t pick_held = pick_t'(3'bxxx);

    always @(posedge clk) begin
        #(macro.P2_FALL - 0.001);
        pick_held = pick_t'({sel_ref, sel_gnd, sel_in});
    end

    // held samples at the ADC's sampling instants
    // A sample is taken in the track after the previous rising clk, with the selects that the latches held
    // when p2 fell.
    pick_t pick_before = pick_t'(3'bxxx);
    pick_t pick_twice_before = pick_t'(3'bxxx);
    bit reset_in_period = 1'b0;
    bit reset_in_period_before = 1'b0;
    int sample_count = 0;
    int run_length = 0;
    bit run_right = 1'b1;

    always @(negedge rst_n)
        reset_in_period = 1'b1;

    always @(adc_sample) begin : judge
        pick_t pick_now;
        bit sequence_sample;
        bit on_line;

        pick_now = pick_t'({sel_ref, sel_gnd, sel_in});
        if (!rst_n)
            reset_in_period = 1'b1;

        if (armed) begin
            sample_count++;

            if (!rst_n)
                check(pick_now == PICK_IN && valid == 1'b0, "not in normal mode during reset");

            if (sample_count >= FIRST_JUDGED_SAMPLE && !$isunknown(pick_held))
                check(near_line(vout, line(pick_held)),
                      $sformatf("held %0.4f V, not the %s line", vout, line_name(pick_held)));

            if (sample_count >= 2) begin
                sequence_sample = !reset_in_period && (pick_before == PICK_GND || pick_before == PICK_REF
                    || (pick_before == PICK_IN && pick_twice_before == PICK_REF && !reset_in_period_before));
                check(valid === sequence_sample,
                      $sformatf("valid %b for a sample of the %s line", valid, line_name(pick_before)));
                if (!reset_in_period && pick_before == PICK_GND)
                    check(pick_now == PICK_REF, "the reference does not follow the ground sample");
                if (!reset_in_period && pick_before == PICK_REF)
                    check(pick_now == PICK_IN, "the input does not follow the reference sample");
            end

            // valid run: ground, reference and input, exactly three
            if (valid === 1'b1) begin
                case (run_length)
                    0: on_line = near_line(vout, 0.0);
                    1: on_line = near_line(vout, vref);
                    default: on_line = near_line(vout, vin);
                endcase
                check(on_line, $sformatf("valid sample %0d of a sequence held %0.4f V", run_length + 1, vout));
                run_right &= on_line;
                run_length++;
                check(run_length <= 3, "valid high at more than three rising clks in a row");
                if (run_length == 3 && run_right)
                    sequences++;
            end else begin
                if (run_length > 0 && !reset_in_period)
                    check(run_length == 3, $sformatf("valid high at %0d rising clks in a row", run_length));
                run_length = 0;
                run_right = 1'b1;
            end
        end

        pick_twice_before = pick_before;
        pick_before = pick_now;
        reset_in_period_before = reset_in_period;
        reset_in_period = !rst_n;
    end

endmodule
