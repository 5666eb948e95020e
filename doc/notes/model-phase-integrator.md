# model: ring phase drifted with the time step

The first ring model held the divided phase as a quadrature pair (cos, sin) so that the state stayed bounded. Trapezoidal integration turns such an oscillator by 2 atan(wh/2) per step in place of wh, so its frequency depended on the step. A 0.5 ns phase-step run changed by 153 ps between 100 ps and 500 ps maximum steps.

The state is now the feedback phase less the phase of an ideal 50 MHz reference, integrated from f/N - 50 MHz. It is a plain integral, which the trapezoidal rule takes exactly for a piecewise-linear rate, and it stays near a constant in lock, so the relative tolerance does not act on a large number. The same run now changes by about 10 ps (the adc_bridge's time-point jitter) between 50 ps and 500 ps maximum steps, and the model uses 500 ps.
