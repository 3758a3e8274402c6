* CLOCK
* 1 MHz, 5 ns edges, into Rclk of the top fixture
* The clock is one period of PWL, repeated. Its inner points lie on the straight 5 ns edge,
* so the waveform is that of a plain pulse, but each is a breakpoint after which ngspice
* restarts with a short step. They cover the clock buffer's switching and the flip-flops'
* response at every corner (2.6 to 4.2 ns into the edge). Without them one step can span
* that response, and at transistor level a flip-flop then misses its edge or flips.
Vclk clk_src 0 pwl(0 0 0.25u 0
+ 0.2525u {0.5*vdd} 0.2530u {0.6*vdd} 0.2535u {0.7*vdd} 0.2540u {0.8*vdd} 0.2550u {vdd}
+ 0.75u {vdd}
+ 0.7530u {0.4*vdd} 0.7535u {0.3*vdd} 0.7540u {0.2*vdd} 0.7545u {0.1*vdd} 0.7550u 0
+ 1u 0) r=0
