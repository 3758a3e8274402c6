* CLOCK
* 1 MHz, 5 ns edges, into Rclk of the top fixture
* The clock is one period of PWL, repeated. Its inner points lie on the straight 5 ns edge,
* so the waveform is that of a plain pulse, but each is a breakpoint after which ngspice
* restarts with a short step. They cover the whole edge, a tenth of vdd apart, so no step
* inside an edge exceeds 0.27 ns wherever the clock buffer and the flip-flops switch: 2.6 to
* 4.2 ns into the edge from ff_hot to ss_cold, and earlier at ff, -40 C, 1.98 V, where
* points from mid-edge on let the sequencer race. benches/clock.tcl holds the same points.
Vclk clk_src 0 pwl(0 0 0.25u 0
+ 0.2505u {0.1*vdd} 0.2510u {0.2*vdd} 0.2515u {0.3*vdd} 0.2520u {0.4*vdd} 0.2525u {0.5*vdd}
+ 0.2530u {0.6*vdd} 0.2535u {0.7*vdd} 0.2540u {0.8*vdd} 0.2545u {0.9*vdd} 0.2550u {vdd}
+ 0.75u {vdd}
+ 0.7505u {0.9*vdd} 0.7510u {0.8*vdd} 0.7515u {0.7*vdd} 0.7520u {0.6*vdd} 0.7525u {0.5*vdd}
+ 0.7530u {0.4*vdd} 0.7535u {0.3*vdd} 0.7540u {0.2*vdd} 0.7545u {0.1*vdd} 0.7550u 0
+ 1u 0) r=0
