// Two copies of nssar_ctrl for the clock-loss restart bench, one per lane.
`timescale 1ns / 1ps

// Each lane has its own clock and clock_lost. The DAC and code outputs are
// left open, because the bench replaces the DAC by a residue source. As in
// nssar_cosim, the outputs whose reset level is high leave inverted.
module nssar_restart (
    input  logic [7:0]  din,         // per lane, lane a first: clk rst_n cmp_out clock_lost
    output logic [19:0] phases       // per lane, lane a first: track sample_top amp_en share
                                     // res_rst int_clr bias_en bias_hold lost_clear code_valid
);

  for (genvar lane = 0; lane < 2; lane++) begin : lanes
    localparam int In  = 4 * (1 - lane);
    localparam int Out = 10 * (1 - lane);

    logic sample_top;
    logic res_rst;
    logic int_clr;
    logic lost_clear;

    nssar_ctrl ctrl (
        .clk        (din[In + 3]),
        .rst_n      (din[In + 2]),
        .cmp_out    (din[In + 1]),
        .clock_lost (din[In]),
        .track      (phases[Out + 9]),
        .sample_top (sample_top),
        .cmp_clk    (),
        .amp_en     (phases[Out + 7]),
        .share      (phases[Out + 6]),
        .res_rst    (res_rst),
        .int_clr    (int_clr),
        .bias_en    (phases[Out + 3]),
        .bias_hold  (phases[Out + 2]),
        .lost_clear (lost_clear),
        .dac_pa     (),
        .dac_pb     (),
        .dac_na     (),
        .dac_nb     (),
        .code       (),
        .code_valid (phases[Out])
    );

    assign phases[Out + 8] = ~sample_top;
    assign phases[Out + 5] = ~res_rst;
    assign phases[Out + 4] = ~int_clr;
    assign phases[Out + 1] = ~lost_clear;
  end

endmodule
