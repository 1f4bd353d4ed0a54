# Unknown logic levels at the operating point

The first static deck stopped with 'timestep too small' within 2 ns. Before the reset pulse the logic outputs are unknown, and
the output bridges drove them at vdd/2. Every DAC driver, switch and buffer then sat half on, the operating point failed, and the
first edges after reset could not be followed.

The bridges now put unknown levels out as 0 V, so the operating point sees one consistent state, and the reset pulse at 1 ns
defines every output.

## Outputs whose reset level is high

That consistent state was not the reset state. `sample_top` was low at the operating point, so the top plates floated, and the
DAC register took its reset state at reset (half of each array to vref) under them. The first `sample_top` then dumped the top
plates' charge into V_CMT. In the `converter` record at typ from the sign-off run of the README (schematic), V_CMT was 0.78 V at
the first sampling instant and 0.661 V at the first valid code, and settled near 0.598 V only after about 8 us.

We first held `sample_top` high through reset in the RTL and gave the outputs whose reset level is high a bridge model whose
unknown level is vdd. That did not help, because d_cosim puts out 0 at the operating point, before Icarus reports its unknown levels. In a 3.2 us copy of the
`converter` deck at typ (schematic, in the run folder), `sample_top` and the DAC register both rose about 0.3 ns after t = 0, the
top plates were tied to V_CMT while the bottoms moved, and V_CMT again stood at 0.774 V at the first sampling instant.

The wrappers (`tb/nssar_cosim.sv`, `tb/nssar_restart.sv`) now put out the complement of every output whose reset level is high
(`sample_top`, `res_rst`, `int_clr`, `lost_clear`, `dac_pa`, `dac_na`), and their bridges invert it back. The operating point then
holds the reset state, with the top plates at V_CMT over bottoms already in their reset state, and reset changes nothing there. In
the same 3.2 us copy of the deck at typ, V_CMT is 0.6013 V at the first sampling instant and 0.5998 V at the first valid code.
The full `converter` bench at typ (`signoff sim`, schematic) gives the same two figures, 0.5991 V at the last sampling instant, a
worst code error of 0.70 LSB and an integrator common mode within 0.30 mV of V_CMT.

A restart resets the DAC register and raises `sample_top` in the same clock. The DAC's split halves keep the common mode of the
bottoms close to that of the reset state, so little charge reaches V_CMT. In an 11 us copy of the deck at typ with the clock
stopped for 5 us in the third conversion, V_CMT dipped to 0.576 V for about 5 ns at the restart, and was 0.5998 V at the restart's
first sampling instant and 0.5994 V at the sampling instant of its first valid code.
