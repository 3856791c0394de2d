* ------------------------------------------------------------------------------
* settle_step.spice : 0.4 to 1.6 V step and back, 2 ns edges
* ------------------------------------------------------------------------------

vsrc   src   0      pwl(0 0.4  1u 0.4  1.002u 1.6  2u 1.6  2.002u 0.4)
