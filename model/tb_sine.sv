// Model on a coherent sine, one held sample a clock period
`timescale 1ns / 1ps

module tb_sine;

  parameter integer SAMPLES = 4096;
  parameter integer CYCLES = 1003;
  parameter integer SETTLE = 4;
  parameter real AMPLITUDE = 1.5;
  parameter real VDD = 1.8;

  localparam real PI = 3.14159265358979;

  real vin = 1.65;
  real vref = 1.65;
  real vcm = VDD / 2;
  real vout;
  logic clk = 1'b1;

  track_hold #(
`include "model_params.svh"
  ) dut (
      .vin(vin), .vref(vref), .vcm(vcm), .clk(clk),
      .sel_in(1'b1), .sel_gnd(1'b0), .sel_ref(1'b0), .vout(vout)
  );

  always #500 clk = ~clk;

  // input on a 1 ns grid, phase zero at the first counted clk fall
  always begin
    vin = 1.65 + AMPLITUDE * $sin(2.0 * PI * CYCLES / SAMPLES * ($realtime - 500.0 - SETTLE * 1000.0) / 1000.0);
    #1;
  end

  initial begin
    #(SETTLE * 1000 + 998);
    repeat (SAMPLES) begin
      $display("sample %0.9f", vout);
      #1000;
    end
    $finish;
  end

endmodule
