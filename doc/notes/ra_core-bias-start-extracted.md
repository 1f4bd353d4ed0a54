# Bias start-up on the extracted core

On the schematic with estimated wire loads the bias settled to 0.1 % from zero current in 307, 201 and 279 ns at typ, slow
and fast (`bias_start`). With the drawn core extracted (capacitance only), the first sign-off run that simulated it gave
341 ns at typ and 507 ns at slow, against the specification's 500 ns, and `make crossings` gave 573 ns at ss, 1.08 V,
105 C.

The bias nodes now carry the wiring of the drawn core: the V_B net runs from the diode array to C_B and the tail array, and
the mirror gate reaches five PMOS and the start-up copy. The start-up kick and the fast-charge follower were sized against
the estimated loads (10 fF on V_B, 5 fF on the mirror gate and the V_B diode). We expect the extra capacitance to slow the
part of the settling that the diode's own gm carries after the follower lets go, but we have not traced it node by node.

The row stands in `signoff/pending`. The mend is either a stronger follower (its 0.4 uA weak pull-up sets where it lets
go) or shorter bias wiring in the layout, and either must be run again on the extracted core at every corner and at the
crossings.
