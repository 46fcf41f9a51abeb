`timescale 1ns / 1ps

// d_cosim shell: one input vector and one output vector, most significant bit first in the deck
// ngspice's shim for this simulator tests output bits through a 32-bit int mask, so a port
// wider than 32 bits would read its upper bits from the lower ones. Both vectors stay narrower.
module wurmep_ctrl_cosim (
    input  logic [22:0] in_vec,
    output logic [18:0] out_vec
);

  logic [5:0] group;
  logic [4:0] dac_code, hold_code;
  logic rank, ranked, window;

  wurmep_ctrl #(.PRESCALE(2)) ctrl (
      .clk16    (in_vec[22]),
      .rst_n    (in_vec[21]),
      .refclk   (in_vec[20]),
      .search_en(in_vec[19]),
      .up       (in_vec[18]),
      .code     (in_vec[17:13]),
      .vin_word (in_vec[12:4]),
      .gray     (in_vec[3:0]),
      .group    (group),
      .dac_code (dac_code),
      .hold_code(hold_code),
      .rank     (rank),
      .ranked   (ranked),
      .window   (window)
  );

  assign out_vec = {dac_code, hold_code, rank, ranked, window, group};

  // each finished window goes to the simulator's log for the whole-circuit bench
  always @(posedge in_vec[22])
    if (ctrl.result_valid)
      $display("window code=%0d sum=%0d cycles=%0d energy=%0d marked=%0d",
               ctrl.result_code, ctrl.unit_sum, ctrl.cycles, ctrl.energy, ctrl.result_marked);

endmodule
