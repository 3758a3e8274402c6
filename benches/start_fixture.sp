* WOKEN FILTER WITHOUT SEQUENCER
* plf_filter with pd falling and pre and preset rising together at wake_at, as the sequencer
* drives them, preset falling after half of pre_time in whole microseconds, as the sequencer
* counts half the cycles at 1 MHz, and pre falling after pre_time. Control pins through
* 1 kOhm with 5 ns edges.
* The bench sets .param wake_at, pre_time, asleep (1 for the wake-up, 0 for an operating
* point, where every pin holds its level from the start) and held (1 for the operating point
* of the second half of pre, pd low and pre high, 0 for the awake one).
Vdda vdda 0 {vdd}
Vpd pd_src 0 pwl(0 {asleep*vdd} {wake_at} {asleep*vdd} {wake_at+5n} 0)
Vpdn pd_n_src 0 pwl(0 {(1-asleep)*vdd} {wake_at} {(1-asleep)*vdd} {wake_at+5n} {vdd})
Vpre pre_src 0 pwl(0 {held*vdd} {wake_at} {held*vdd} {wake_at+5n} {asleep*vdd}
+ {wake_at+pre_time} {asleep*vdd} {wake_at+pre_time+5n} 0)
Vpren pre_n_src 0 pwl(0 {(1-held)*vdd} {wake_at} {(1-held)*vdd} {wake_at+5n} {(1-asleep)*vdd}
+ {wake_at+pre_time} {(1-asleep)*vdd} {wake_at+pre_time+5n} {vdd})
Rpd pd_src pd 1k
Rpdn pd_n_src pd_n 1k
Rpre pre_src pre 1k
.param preset_time = {1e-6*floor(pre_time/2e-6)}
Vpreset preset_src 0 pwl(0 0 {wake_at} 0 {wake_at+5n} {asleep*vdd}
+ {wake_at+preset_time} {asleep*vdd} {wake_at+preset_time+5n} 0)
Vpresetn preset_n_src 0 pwl(0 {vdd} {wake_at} {vdd} {wake_at+5n} {(1-asleep)*vdd}
+ {wake_at+preset_time} {(1-asleep)*vdd} {wake_at+preset_time+5n} {vdd})
Rpren pre_n_src pre_n 1k
Rpreset preset_src preset 1k
Rpresetn preset_n_src preset_n 1k
xdut vdda 0 iref iin iout code0 code1 code2 code3 code4 range pd pd_n pre pre_n preset preset_n
+ plf_filter
