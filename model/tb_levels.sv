// Model at the five input levels of benches/model_levels.sp
`timescale 1ns / 1ps

module tb_levels;

  parameter real VDD = 1.8;

  real vin = 0.0;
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

  // levels change in mid-hold, as in the transistor run
  initial begin
    #1750 vin = 0.825;
    #1000 vin = 1.65;
    #1000 vin = 2.475;
    #1000 vin = 3.3;
  end

  // vout 2 ns before the rising clk, with the level taken at the falling clk
  real level;
  always @(negedge clk) level = vin;
  initial begin
    #998;
    repeat (6) begin
      $display("sample %0.4f %0.9f", level, vout);
      #1000;
    end
    $finish;
  end

endmodule
