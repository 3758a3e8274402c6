* SEQUENCER CLOCK
* 1 MHz, 5 ns edges, into Rclk of the sequencer fixture. The rising edge carries the inner
* points of benches/clock.sp. The falling edge carries one every fifth of vdd, 1 ns apart,
* which cut the top count's time points by 16 to 19%. With one at half vdd alone the
* flip-flops launched on the fall in simulation at ff, 85 C, 1.62 V.
Vclk clk_src 0 pwl(0 0 0.25u 0
+ 0.2505u {0.1*vdd} 0.2510u {0.2*vdd} 0.2515u {0.3*vdd} 0.2520u {0.4*vdd} 0.2525u {0.5*vdd}
+ 0.2530u {0.6*vdd} 0.2535u {0.7*vdd} 0.2540u {0.8*vdd} 0.2545u {0.9*vdd} 0.2550u {vdd}
+ 0.75u {vdd}
+ 0.7510u {0.8*vdd} 0.7520u {0.6*vdd} 0.7530u {0.4*vdd} 0.7540u {0.2*vdd} 0.7550u 0
+ 1u 0) r=0
