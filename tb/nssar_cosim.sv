// Port vectors of at most 32 bits around nssar_ctrl for ngspice's d_cosim.
`timescale 1ns / 1ps

// d_cosim lists each vector most significant bit first, the vectors in the
// order declared here; wider vectors do not reach ngspice intact.
module nssar_cosim (
    input  logic [2:0]  din,         // clk rst_n cmp_out
    output logic [26:0] phases,      // track .. bias_hold, dac_pa, dac_pb
    output logic [27:0] results      // dac_na, dac_nb, code, code_valid
);

  nssar_ctrl ctrl (
      .clk        (din[2]),
      .rst_n      (din[1]),
      .cmp_out    (din[0]),
      .track      (phases[26]),
      .sample_top (phases[25]),
      .cmp_clk    (phases[24]),
      .amp_en     (phases[23]),
      .share      (phases[22]),
      .res_rst    (phases[21]),
      .int_clr    (phases[20]),
      .bias_en    (phases[19]),
      .bias_hold  (phases[18]),
      .dac_pa     (phases[17:9]),
      .dac_pb     (phases[8:0]),
      .dac_na     (results[27:19]),
      .dac_nb     (results[18:10]),
      .code       (results[9:1]),
      .code_valid (results[0])
  );

endmodule
