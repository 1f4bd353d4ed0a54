# d_cosim and output vectors wider than 32 bits

The first whole-converter deck hung at its first time step. The logic wrapper had one 55-bit output vector, and ngspice's
`d_cosim` with Icarus (`ivlng`) did not pass it through: a 33-bit counter test gave no output at all, while 8, 31 and 32 bits
worked. The simulation then never advanced.

We split the wrapper's outputs into two vectors of 27 and 28 bits (`tb/nssar_cosim.sv`). Each vector maps to the deck's list
most significant bit first, in the order the vectors are declared.
