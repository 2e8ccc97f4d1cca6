# The core's MIM area is over the kit's recommended chip total

The kit's DRC deck reports MIM.gR on the drawn core: 396,154 um^2 of MIM (64 C_sh units of
73.5 um and 10 Cs units of 71 um) against a recommended 174,800 um^2 for a whole chip. The
rule is a recommendation, and the area follows from the architecture's 130 pF of C_sh per
baseband node.

Not fixed in the layout. The row stands in signoff/pending until the architecture settles
on a denser shunt capacitor or the recommendation is accepted for this product.
