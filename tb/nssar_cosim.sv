// Port vectors of at most 32 bits around nssar_ctrl for ngspice's d_cosim.
`timescale 1ns / 1ps

// d_cosim lists each vector most significant bit first, the vectors in the
// order declared here; wider vectors do not reach ngspice intact.
module nssar_cosim (
    input  logic [3:0]  din,         // clk rst_n cmp_out clock_lost
    output logic [27:0] phases,      // track .. bias_hold, lost_clear, dac_pa, dac_pb
    output logic [27:0] results      // dac_na, dac_nb, code, code_valid
);

  nssar_ctrl ctrl (
      .clk        (din[3]),
      .rst_n      (din[2]),
      .cmp_out    (din[1]),
      .clock_lost (din[0]),
      .track      (phases[27]),
      .sample_top (phases[26]),
      .cmp_clk    (phases[25]),
      .amp_en     (phases[24]),
      .share      (phases[23]),
      .res_rst    (phases[22]),
      .int_clr    (phases[21]),
      .bias_en    (phases[20]),
      .bias_hold  (phases[19]),
      .lost_clear (phases[18]),
      .dac_pa     (phases[17:9]),
      .dac_pb     (phases[8:0]),
      .dac_na     (results[27:19]),
      .dac_nb     (results[18:10]),
      .code       (results[9:1]),
      .code_valid (results[0])
  );

endmodule
