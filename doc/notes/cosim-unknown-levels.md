# Unknown logic levels at the operating point

The first static deck stopped with 'timestep too small' within 2 ns. Before the reset pulse the logic outputs are unknown, and
the output bridges drove them at vdd/2. Every DAC driver, switch and buffer then sat half on, the operating point failed, and the
first edges after reset could not be followed.

The bridges now put unknown levels out as 0 V, so the operating point sees one consistent state, and the reset pulse at 1 ns
defines every output. The operating point still falls back to a transient one, because the DAC top plates and the integrator
nodes float between capacitors while their switches are open. That start is harmless here: the logic resets the array before
the first sample.
