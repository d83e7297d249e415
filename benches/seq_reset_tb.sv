// Unknown sequencer outputs once rst_n is asserted
`timescale 1ns / 1ps

module seq_reset_tb;

    localparam real PERIOD = 1000.0;
    localparam real SETTLE = 1.0;

    logic clk = 1'b1;
    logic rst_n;
    logic test = 1'b0;
    logic sel_in, sel_gnd, sel_ref, valid;

    seq sequencer (
        .clk(clk), .rst_n(rst_n), .test(test),
        .sel_in(sel_in), .sel_gnd(sel_gnd), .sel_ref(sel_ref), .valid(valid)
    );

    int checkpoints = 0;
    int unknown = 0;
    string moment = "";
    bit clock_on = 1'b0;

    task automatic look();
        logic [3:0] outputs;
        int count;
        outputs = {sel_in, sel_gnd, sel_ref, valid};
        count = 0;
        for (int index = 0; index < 4; index++)
            if ($isunknown(outputs[index]))
                count++;
        checkpoints++;
        unknown += count;
        if (count > 0)
            $display("FAIL reset at %0.3f periods, %s: in %b gnd %b ref %b valid %b", $realtime / PERIOD,
                     moment, sel_in, sel_gnd, sel_ref, valid);
    endtask

    // clock, and a look 1 ns after every edge
    always begin
        wait (clock_on);
        #(PERIOD / 2) clk = !clk;
    end

    always @(clk)
        if (clock_on) begin
            #(SETTLE);
            look();
        end

    task automatic periods(input real count);
        #(count * PERIOD);
    endtask

    initial begin
        // before any clock edge only the asynchronous path can clear the flops
        #(10.0) rst_n = 1'b0;
        moment = "asserted before any clock edge";
        #(SETTLE) look();

        moment = "held with clk unknown and test floating";
        clk = 1'bx;
        test = 1'bz;
        #(100.0) look();
        moment = "held with test unknown";
        clk = 1'b1;
        test = 1'bx;
        #(100.0) look();

        // running in reset, released in track
        moment = "held with the clock running";
        test = 1'b0;
        clock_on = 1'b1;
        periods(3.0);
        moment = "after a release in track";
        wait (clk === 1'b1);
        #(300.0) rst_n = 1'b1;
        periods(8.0);

        // asserted and released in hold
        wait (clk === 1'b0);
        #(250.0) rst_n = 1'b0;
        moment = "asserted in hold";
        #(SETTLE) look();
        periods(2.0);
        wait (clk === 1'b0);
        #(200.0) rst_n = 1'b1;
        moment = "after a release in hold";
        periods(8.0);

        // asserted in track mid-sequence, with test held high
        test = 1'b1;
        periods(4.0);
        wait (clk === 1'b1);
        #(200.0) rst_n = 1'b0;
        moment = "asserted in track mid-sequence";
        #(SETTLE) look();
        periods(2.0);
        rst_n = 1'b1;
        moment = "after a release mid-sequence";
        periods(8.0);

        $display("reset: %0d checkpoints, %0d unknown outputs", checkpoints, unknown);
        $finish;
    end

endmodule
