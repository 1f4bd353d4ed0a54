// One input and one output vector around nssar_ctrl for ngspice's d_cosim.
`timescale 1ns / 1ps

// d_cosim lists each vector most significant bit first.
module nssar_cosim (
    input  logic [2:0]  din,    // clk rst_n cmp_out
    output logic [54:0] dout    // see benches/adc_logic.inc
);

  nssar_ctrl ctrl (
      .clk        (din[2]),
      .rst_n      (din[1]),
      .cmp_out    (din[0]),
      .track      (dout[54]),
      .sample_top (dout[53]),
      .cmp_clk    (dout[52]),
      .dac_pa     (dout[51:43]),
      .dac_pb     (dout[42:34]),
      .dac_na     (dout[33:25]),
      .dac_nb     (dout[24:16]),
      .amp_en     (dout[15]),
      .share      (dout[14]),
      .res_rst    (dout[13]),
      .int_clr    (dout[12]),
      .bias_en    (dout[11]),
      .bias_hold  (dout[10]),
      .code       (dout[9:1]),
      .code_valid (dout[0])
  );

endmodule
