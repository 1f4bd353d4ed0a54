// Port vectors of at most 32 bits around nssar_ctrl for ngspice's d_cosim.
`timescale 1ns / 1ps

// d_cosim lists each vector most significant bit first, the vectors in the
// order declared here; wider vectors do not reach ngspice intact.
// d_cosim puts out 0 at the operating point. The outputs whose reset level is
// high leave inverted, and their bridges invert them back, so that the
// operating point already holds the reset state.
module nssar_cosim (
    input  logic [3:0]  din,         // clk rst_n cmp_out clock_lost
    output logic [27:0] phases,      // track .. bias_hold, lost_clear, dac_pa, dac_pb
    output logic [27:0] results      // dac_na, dac_nb, code, code_valid
);

  logic       sample_top;
  logic       res_rst;
  logic       int_clr;
  logic       lost_clear;
  logic [8:0] dac_pa;
  logic [8:0] dac_na;

  nssar_ctrl ctrl (
      .clk        (din[3]),
      .rst_n      (din[2]),
      .cmp_out    (din[1]),
      .clock_lost (din[0]),
      .track      (phases[27]),
      .sample_top (sample_top),
      .cmp_clk    (phases[25]),
      .amp_en     (phases[24]),
      .share      (phases[23]),
      .res_rst    (res_rst),
      .int_clr    (int_clr),
      .bias_en    (phases[20]),
      .bias_hold  (phases[19]),
      .lost_clear (lost_clear),
      .dac_pa     (dac_pa),
      .dac_pb     (phases[8:0]),
      .dac_na     (dac_na),
      .dac_nb     (results[18:10]),
      .code       (results[9:1]),
      .code_valid (results[0])
  );

  // INVERTED OUTPUTS
  assign phases[26]      = ~sample_top;
  assign phases[22]      = ~res_rst;
  assign phases[21]      = ~int_clr;
  assign phases[18]      = ~lost_clear;
  assign phases[17:9]    = ~dac_pa;
  assign results[27:19]  = ~dac_na;

endmodule
