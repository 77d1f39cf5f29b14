two tanh steps on a 10 us sweep up and back, for the gain lines of the quantizer benches
va a 0 pwl(0 0 10u 1.2 20u 0)
bout y 0 v = 0.6 + 0.3 * tanh({rise} * (v(a) - 0.4)) - 0.3 * tanh({fall} * (v(a) - 0.8))
